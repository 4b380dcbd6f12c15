* Copied by make cards from build/signoff/lomita_rail/spec/model/ss_cold/model.spice
* LOMITA-RAIL macromodel, fitted at ss_cold
.model lomita_rail_fit lomita_rail
+ rtop=177568
+ rbot=177567
+ cff=9.40416e-13
+ cin=3.6949e-13
+ gm0=4.2469e-05
+ gm1=0.245806
+ vos0=7.98506e-05
+ vos1=-0.0621736
+ fota=1.30337e+07
+ gout0=2.10872e-08
+ gout1=6.59926e-06
+ vsgq=0.674392
+ gps=-9.84373e-10
+ isrc0=2.08748e-06
+ isrc1=4.85332e-06
+ isrck=0.00013716
+ isnk0=2.09517e-06
+ isnk1=4.93463e-06
+ isnkk=0.000140999
+ iq0=1.64936e-05
+ iq1=0.0353536
+ ispass=5.78625e-05
+ vtpass=0.708966
+ npass=1.37146
+ lambda=0.063093
+ vsd0=0.6
+ cgs=3.38269e-13
+ cgd=2.73155e-13
+ cc=1.12435e-11
+ rz=4253.97
+ c1=1.02935e-12
+ ibd=7.43166e-07
+ nutd=0.044324
+ idzd=1.04415e-06
+ cddd=4.253e-14
+ kd=27.9055
+ imaxd=0.0005
+ tbd=7.57946e-10
+ c2=1.55925e-12
+ ibr=2.5e-06
+ nutr=0.0795741
+ idzr=2.79054e-06
+ cddr=4.67466e-14
+ kr=24.7224
+ imaxr=0.000397564
+ tbr=6.79235e-10
+ kv=1.67041
+ iclamp=1e-05
+ vtlo=0.0191991
+ islo=1.17035e-05
+ vthi=0.0195774
+ ishi=9.22845e-06
+ ts=5.01187e-08
+ ileak=-2.92708e-10
+ vin0=1.8
+ vsw=0.5
+ cout=1.12376e-10
