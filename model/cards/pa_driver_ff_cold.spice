* model/cards/write_cards.py from signoff run signoff/pa.toml (make test in a clean-clone .ci/run) (commit 92e13f2)
* corner ff_cold: process ff, vdd 2.75 V, -20 C, extracted core
* model against transistors at their P1dB drive: 0.0708025 dB
.model pa_model pa_driver_va
+ f0=2.44e+09
+ amax=0.519580441
+ vfit=2.75
+ g12=2.72008e-05
+ c12=-3.96806539e-15
+ g22=0.00183378
+ c22=6.32955947e-13
+ g32=0.0018550917
+ c32=3.78088222e-13
+ r33=18.6936118
+ c33=8.62904319e-12
+ g11_0=0.00104488727
+ g11_1=-0.00245851965
+ g11_2=0.00457884599
+ g11_3=-0.00277639938
+ c11_0=4.33950096e-13
+ c11_1=-2.81849605e-13
+ c11_2=4.77624546e-13
+ c11_3=-2.19550206e-13
+ smooth=2.5
+ vknee=0
+ gm=0.0513356816
+ soft1=-0.209888304
+ soft2=0.523733889
+ asat=0.603383345
+ theta21=-29.0437227
+ phimax=18.4482449
+ aphi=0.192204569
+ phi2=-3.754101
+ k31_re0=-0.00779939612
+ k31_im0=0.347627504
+ k31_re1=0.0150253684
+ k31_im1=0.173894481
+ a31=0.117863911
+ iq=0.00248341284
+ ib=0.000400477009
+ irect=0.0327259965
+ arect=0.878076626
+ order=1.34397255
+ sharp=368318.913
+ kb=0.0010695927
+ overshoot=0.0809985303
+ tau=1.32975541e-08
+ vref=1.05211289
+ iref0=5.16978409e-05
+ kgm=0.0418752366
+ kgm2=-0.0191543913
+ kiq=0.0766706232
+ kiq2=-0.0274011387
+ kib=0.105382917
+ kib2=-0.00688693582
+ kirect=-0.0810385226
+ kirect2=-0.0118490272
