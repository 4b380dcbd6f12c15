* Copied by make cards from build/signoff/lomita_rail/spec/model/ss_cold/model.spice
* LOMITA-RAIL macromodel, fitted at ss_cold
.model lomita_rail_fit lomita_rail
+ rtop=177569
+ rbot=177568
+ cff=9.40513e-13
+ cin=3.69542e-13
+ gm0=4.25245e-05
+ gm1=0.24579
+ vos0=7.32796e-05
+ vos1=-0.0546933
+ fota=1.30387e+07
+ gout0=2.09734e-08
+ gout1=8.97276e-06
+ vsgq=0.674395
+ gps=-7.05495e-10
+ isrc0=2.09085e-06
+ isrc1=4.85585e-06
+ isrck=0.000137166
+ isnk0=2.09798e-06
+ isnk1=4.93732e-06
+ isnkk=0.000141006
+ iq0=1.62946e-05
+ iq1=0.0353523
+ ispass=5.78856e-05
+ vtpass=0.708979
+ npass=1.37165
+ lambda=0.0631287
+ vsd0=0.6
+ cgs=3.38285e-13
+ cgd=2.73155e-13
+ cc=1.12434e-11
+ rz=4253.96
+ c1=9.99432e-13
+ ibd=1.11553e-07
+ nutd=0.0304659
+ idzd=1.86603e-07
+ cddd=1.3491e-14
+ kd=31.2595
+ imaxd=0.0005
+ tbd=2.95713e-10
+ c2=1.51393e-12
+ ibr=2.5e-06
+ nutr=0.0815114
+ idzr=2.7894e-06
+ cddr=3.45027e-14
+ kr=24.4792
+ imaxr=0.0005
+ tbr=6.60009e-10
+ kv=1.64569
+ iclamp=1e-05
+ vtlo=0.0173936
+ islo=1.13618e-05
+ vthi=0.0176945
+ ishi=9.26537e-06
+ ts=4.46684e-08
+ ileak=-1.04608e-10
+ vin0=1.8
+ vsw=0.5
+ cout=1.11878e-10
