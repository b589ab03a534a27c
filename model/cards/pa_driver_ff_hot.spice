* make model-cards: signoff sim signoff/pa.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1 --out build/model-cards (commit 7ab6fcd)
* corner ff_hot: process ff, vdd 2.75 V, 85 C, extracted core
* model against transistors at their P1dB drive: 0.0128359 dB
.model pa_model pa_driver_va
+ f0=2.44e+09
+ amax=1.14924505
+ g12=2.78798e-05
+ c12=-4.0449294e-15
+ g22=0.00180195
+ c22=6.33145759e-13
+ g32=0.0018353134
+ c32=3.79885238e-13
+ r33=18.128684
+ c33=8.771828e-12
+ g11_0=0.00116898622
+ g11_1=-0.00250676358
+ g11_2=0.00440604108
+ g11_3=-0.00298223939
+ g11_4=0.00071010417
+ c11_0=4.44841708e-13
+ c11_1=-2.88672609e-13
+ c11_2=5.50614403e-13
+ c11_3=-3.70209069e-13
+ c11_4=8.14591453e-14
+ gm=0.044613198
+ asat=0.575202744
+ smooth=4.10711939
+ expansion=0.0214993687
+ theta21=-34.2072448
+ phimax=16.960358
+ aphi=0.150980237
+ phi2=-0.898456195
+ k31_re0=-0.015062024
+ k31_im0=0.416331936
+ k31_re1=0.0146226707
+ k31_im1=0.212009168
+ a31=0.111008324
+ iq=0.00286637485
+ ib=0.000402180609
+ irect=0.0165094782
+ arect=0.542276598
+ order=1.51122275
+ sharp=2.74229779
+ kb=0.00468138148
+ overshoot=0.190798949
+ tau=1.1069813e-08
+ vref=1.0593633
+ iref0=5.16905841e-05
