* make model-cards: signoff sim signoff/pa.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1 --out build/model-cards (commit 7ab6fcd)
* corner ff_cold: process ff, vdd 2.75 V, -20 C, extracted core
* model against transistors at their P1dB drive: 0.010199 dB
.model pa_model pa_driver_va
+ f0=2.44e+09
+ amax=1.10711819
+ g12=2.72008e-05
+ c12=-3.96806539e-15
+ g22=0.00183378
+ c22=6.32955947e-13
+ g32=0.0018550917
+ c32=3.78088222e-13
+ r33=18.6936118
+ c33=8.62904319e-12
+ g11_0=0.00105868938
+ g11_1=-0.00251099253
+ g11_2=0.00462796961
+ g11_3=-0.00314359158
+ g11_4=0.000758697395
+ c11_0=4.34437291e-13
+ c11_1=-2.69554605e-13
+ c11_2=3.25418258e-13
+ c11_3=1.27201477e-13
+ c11_4=-1.61600924e-13
+ gm=0.0495456986
+ asat=0.581691478
+ smooth=3.9441842
+ expansion=0.036378736
+ theta21=-34.4707469
+ phimax=19.6980275
+ aphi=0.10899995
+ phi2=-1.59728493
+ k31_re0=0.00320076764
+ k31_im0=0.337985156
+ k31_re1=0.0112964802
+ k31_im1=0.190226059
+ a31=0.113464874
+ iq=0.0024834129
+ ib=0.000400477009
+ irect=0.0236771953
+ arect=0.59773599
+ order=1.50890343
+ sharp=1.86859208
+ kb=0.00280982714
+ overshoot=0.123346414
+ tau=1.31690464e-08
+ vref=1.05211289
+ iref0=5.16978409e-05
