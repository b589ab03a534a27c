* model/cards/write_cards.py from signoff run signoff/pa.toml (make test in a clean-clone .ci/run) (commit 92e13f2)
* corner ff_hot: process ff, vdd 2.75 V, 85 C, extracted core
* model against transistors at their P1dB drive: 0.136578 dB
.model pa_model pa_driver_va
+ f0=2.44e+09
+ amax=0.514576582
+ vfit=2.75
+ g12=2.78798e-05
+ c12=-4.0449294e-15
+ g22=0.00180195
+ c22=6.33145759e-13
+ g32=0.0018353134
+ c32=3.79885238e-13
+ r33=18.128684
+ c33=8.771828e-12
+ g11_0=0.00110664177
+ g11_1=-0.00190220199
+ g11_2=0.00258596744
+ g11_3=-0.000937095779
+ c11_0=4.37859926e-13
+ c11_1=-2.07730512e-13
+ c11_2=2.85365102e-13
+ c11_3=-7.48760219e-14
+ smooth=2.5
+ vknee=0
+ gm=0.0457931695
+ soft1=-0.211326387
+ soft2=0.541176196
+ asat=0.594027512
+ theta21=-31.8747611
+ phimax=17.5365671
+ aphi=0.211150662
+ phi2=-2.13757309
+ k31_re0=-0.011488895
+ k31_im0=0.366490167
+ k31_re1=0.0167729026
+ k31_im1=0.192079614
+ a31=0.167140009
+ iq=0.00286637443
+ ib=0.000402180611
+ irect=2.66922847
+ arect=3.23550179
+ order=1.91894796
+ sharp=0.217835304
+ kb=0.00171623204
+ overshoot=0.177360108
+ tau=1.34340543e-08
+ vref=1.0593633
+ iref0=5.16905841e-05
+ kgm=0.0521395029
+ kgm2=-0.00172997416
+ kiq=0.0834660424
+ kiq2=0.000297179743
+ kib=0.0979902052
+ kib2=-0.00569374872
+ kirect=-0.0736537951
+ kirect2=-0.0851781632
