* make model-cards: signoff sim signoff/pa.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1 --out build/model-cards (commit 7ab6fcd)
* corner ss_cold: process ss, vdd 2.25 V, -20 C, extracted core
* model against transistors at their P1dB drive: 0.0226684 dB
.model pa_model pa_driver_va
+ f0=2.44e+09
+ amax=1.15302631
+ g12=3.60349e-05
+ c12=-4.42336594e-15
+ g22=0.00210102
+ c22=6.74451685e-13
+ g32=0.00210559775
+ c32=4.17706062e-13
+ r33=21.0963438
+ c33=8.45035467e-12
+ g11_0=0.00123377256
+ g11_1=-0.00339718055
+ g11_2=0.00684158494
+ g11_3=-0.00553365862
+ g11_4=0.00161674391
+ c11_0=4.8533675e-13
+ c11_1=-3.73272469e-13
+ c11_2=7.89435618e-13
+ c11_3=-6.14929034e-13
+ c11_4=1.66255591e-13
+ gm=0.0395278213
+ asat=0.503197165
+ smooth=3.56909386
+ expansion=0.0138686546
+ theta21=-36.4744165
+ phimax=18.9654163
+ aphi=0.125850743
+ phi2=-0.761161548
+ k31_re0=-0.00571923046
+ k31_im0=0.396651134
+ k31_re1=0.0187943987
+ k31_im1=0.192184695
+ a31=0.113022419
+ iq=0.00208534459
+ ib=0.000368858531
+ irect=0.0123035657
+ arect=0.440798311
+ order=1.58017861
+ sharp=2.28204405
+ kb=0.00631430122
+ overshoot=0.209237596
+ tau=1.45156817e-08
+ vref=1.16505781
+ iref0=5.10849027e-05
