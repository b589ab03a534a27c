* make model-cards: signoff sim signoff/pa.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1 --out build/model-cards (commit 7ab6fcd)
* corner tt: process tt, vdd 2.5 V, 27 C, extracted core
* model against transistors at their P1dB drive: 0.0146518 dB
.model pa_model pa_driver_va
+ f0=2.44e+09
+ amax=1.15665989
+ g12=3.18553e-05
+ c12=-4.22467665e-15
+ g22=0.00193256
+ c22=6.55248728e-13
+ g32=0.001950488
+ c32=3.99742426e-13
+ r33=19.6562445
+ c33=8.67561677e-12
+ g11_0=0.00119659311
+ g11_1=-0.00295073128
+ g11_2=0.00559123513
+ g11_3=-0.00420727778
+ g11_4=0.00114114799
+ c11_0=4.64779193e-13
+ c11_1=-3.26305645e-13
+ c11_2=6.39542119e-13
+ c11_3=-4.51354416e-13
+ c11_4=1.07850195e-13
+ gm=0.041922786
+ asat=0.546322622
+ smooth=3.73920351
+ expansion=0.0172050868
+ theta21=-35.0510034
+ phimax=17.9390303
+ aphi=0.138414897
+ phi2=-0.846378893
+ k31_re0=-0.00966082524
+ k31_im0=0.401302487
+ k31_re1=0.0171209231
+ k31_im1=0.200239703
+ a31=0.112492104
+ iq=0.00242563729
+ ib=0.000385145495
+ irect=0.0144695127
+ arect=0.499072635
+ order=1.53251868
+ sharp=2.49311395
+ kb=0.0054424292
+ overshoot=0.208158522
+ tau=1.265195e-08
+ vref=1.1122404
+ iref0=5.13877144e-05
