* model/cards/write_cards.py from signoff run signoff/pa.toml (make test in a clean-clone .ci/run) (commit 92e13f2)
* corner ss_cold: process ss, vdd 2.25 V, -20 C, extracted core
* model against transistors at their P1dB drive: 0.112562 dB
.model pa_model pa_driver_va
+ f0=2.44e+09
+ amax=0.525314529
+ vfit=2.25
+ g12=3.60349e-05
+ c12=-4.42336594e-15
+ g22=0.00210102
+ c22=6.74451685e-13
+ g32=0.00210559775
+ c32=4.17706062e-13
+ r33=21.0963438
+ c33=8.45035467e-12
+ g11_0=0.00121660646
+ g11_1=-0.0032256675
+ g11_2=0.00602844872
+ g11_3=-0.00366750428
+ c11_0=4.79343895e-13
+ c11_1=-2.87502102e-13
+ c11_2=4.53482673e-13
+ c11_3=-1.65675568e-13
+ smooth=2.5
+ vknee=0
+ gm=0.0424329727
+ soft1=-0.53667868
+ soft2=1.11154789
+ asat=0.48051313
+ theta21=-33.3882912
+ phimax=18.5119858
+ aphi=0.179315152
+ phi2=-2.37107612
+ k31_re0=-0.00658758315
+ k31_im0=0.365193092
+ k31_re1=0.0189490315
+ k31_im1=0.180899493
+ a31=0.142898361
+ iq=0.00208534457
+ ib=0.000368858531
+ irect=0.016543824
+ arect=0.606712728
+ order=1.43818065
+ sharp=1169.65283
+ kb=0.00263380351
+ overshoot=0.293953125
+ tau=1.59694234e-08
+ vref=1.16505781
+ iref0=5.10849027e-05
+ kgm=0.0669102747
+ kgm2=-0.0299696505
+ kiq=0.114708839
+ kiq2=-0.0449749808
+ kib=0.110743051
+ kib2=-0.0106864786
+ kirect=-0.118643856
+ kirect2=-0.0101519914
