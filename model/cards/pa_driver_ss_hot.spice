* model/cards/write_cards.py from signoff run signoff/pa.toml (make test in a clean-clone .ci/run) (commit 92e13f2)
* corner ss_hot: process ss, vdd 2.25 V, 85 C, extracted core
* model against transistors at their P1dB drive: 0.120834 dB
.model pa_model pa_driver_va
+ f0=2.44e+09
+ amax=0.51313527
+ vfit=2.25
+ g12=3.74251e-05
+ c12=-4.59928433e-15
+ g22=0.00207198
+ c22=6.75358346e-13
+ g32=0.0020885846
+ c32=4.20289068e-13
+ r33=20.5629351
+ c33=8.55739119e-12
+ g11_0=0.00136314255
+ g11_1=-0.00287339341
+ g11_2=0.00449989272
+ g11_3=-0.00232136657
+ c11_0=4.86248677e-13
+ c11_1=-2.58815917e-13
+ c11_2=4.77515764e-13
+ c11_3=-2.99398667e-13
+ smooth=2.5
+ vknee=0
+ gm=0.0361918884
+ soft1=-0.866555373
+ soft2=1.78042767
+ asat=0.446325134
+ theta21=-37.6125774
+ phimax=19.1443549
+ aphi=0.209116375
+ phi2=-1.21904075
+ k31_re0=-0.0114388241
+ k31_im0=0.404912115
+ k31_re1=0.0237025955
+ k31_im1=0.204631186
+ a31=0.19164517
+ iq=0.0022315612
+ ib=0.000374685489
+ irect=0.0135298333
+ arect=0.582952488
+ order=1.607142
+ sharp=18965707.9
+ kb=0.00391848619
+ overshoot=0.520261157
+ tau=1.56511859e-08
+ vref=1.17436448
+ iref0=5.10755935e-05
+ kgm=0.0606458292
+ kgm2=-0.0172149783
+ kiq=0.0897761058
+ kiq2=-0.0206659224
+ kib=0.102934951
+ kib2=-0.010144491
+ kirect=-0.219952399
+ kirect2=0.0515927744
