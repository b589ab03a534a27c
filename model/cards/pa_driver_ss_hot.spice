* make model-cards: signoff sim signoff/pa.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1 --out build/model-cards (commit 7ab6fcd)
* corner ss_hot: process ss, vdd 2.25 V, 85 C, extracted core
* model against transistors at their P1dB drive: 0.00898165 dB
.model pa_model pa_driver_va
+ f0=2.44e+09
+ amax=1.1670813
+ g12=3.74251e-05
+ c12=-4.59928433e-15
+ g22=0.00207198
+ c22=6.75358346e-13
+ g32=0.0020885846
+ c32=4.20289068e-13
+ r33=20.5629351
+ c33=8.55739119e-12
+ g11_0=0.00141530118
+ g11_1=-0.00336699197
+ g11_2=0.00617924948
+ g11_3=-0.00477320682
+ g11_4=0.00134886883
+ c11_0=4.87514057e-13
+ c11_1=-2.6830058e-13
+ c11_2=5.43931442e-13
+ c11_3=-4.78724991e-13
+ c11_4=1.51187802e-13
+ gm=0.0331210405
+ asat=0.51456033
+ smooth=2.82613317
+ expansion=0.0026396194
+ theta21=-38.6126775
+ phimax=18.621708
+ aphi=0.176279597
+ phi2=-0.597818843
+ k31_re0=-0.0136862439
+ k31_im0=0.435955414
+ k31_re1=0.0225355245
+ k31_im1=0.220392817
+ a31=0.141078423
+ iq=0.00223156122
+ ib=0.000374685489
+ irect=0.00908320056
+ arect=0.458211976
+ order=1.51150766
+ sharp=3.20259892
+ kb=0.00941174193
+ overshoot=0.357087085
+ tau=1.26242804e-08
+ vref=1.17436448
+ iref0=5.10755935e-05
