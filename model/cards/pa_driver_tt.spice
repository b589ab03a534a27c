* model/cards/write_cards.py from signoff run signoff/pa.toml (make test in a clean-clone .ci/run) (commit 92e13f2)
* corner tt: process tt, vdd 2.5 V, 27 C, extracted core
* model against transistors at their P1dB drive: 0.170944 dB
.model pa_model pa_driver_va
+ f0=2.44e+09
+ amax=0.522397947
+ vfit=2.5
+ g12=3.18553e-05
+ c12=-4.22467665e-15
+ g22=0.00193256
+ c22=6.55248728e-13
+ g32=0.001950488
+ c32=3.99742426e-13
+ r33=19.6562445
+ c33=8.67561677e-12
+ g11_0=0.00115158078
+ g11_1=-0.00253626194
+ g11_2=0.00428458441
+ g11_3=-0.00234725181
+ c11_0=4.59091989e-13
+ c11_1=-2.57949204e-13
+ c11_2=4.05965226e-13
+ c11_3=-1.67237459e-13
+ smooth=2.5
+ vknee=0
+ gm=0.044604898
+ soft1=-0.566752987
+ soft2=1.36864737
+ asat=0.480547404
+ theta21=-32.3678823
+ phimax=17.9718764
+ aphi=0.194940601
+ phi2=-2.21212599
+ k31_re0=-0.00857037878
+ k31_im0=0.362813878
+ k31_re1=0.0180256838
+ k31_im1=0.184213236
+ a31=0.154080875
+ iq=0.00242563726
+ ib=0.000385145495
+ irect=0.0203902137
+ arect=0.639623762
+ order=1.54092541
+ sharp=341219.728
+ kb=0.00224271682
+ overshoot=0.231396197
+ tau=1.47764785e-08
+ vref=1.1122404
+ iref0=5.13877144e-05
+ kgm=0.0508024526
+ kgm2=-0.0169965091
+ kiq=0.084960745
+ kiq2=-0.0226796243
+ kib=0.103093621
+ kib2=-0.00751841089
+ kirect=-0.171955072
+ kirect2=0.00291936412
