* Copied by make cards from build/signoff/lomita_rail/spec/model/ff_hot/model.spice
* LOMITA-RAIL macromodel, fitted at ff_hot
.model lomita_rail_fit lomita_rail
+ rtop=76416.8
+ rbot=76416.4
+ cff=6.8384e-13
+ cin=3.31138e-13
+ gm0=2.09475e-05
+ gm1=0.172152
+ vos0=0.000243228
+ vos1=-0.219176
+ fota=7.97489e+06
+ gout0=3.0942e-08
+ gout1=-1.12268e-05
+ vsgq=0.336887
+ gps=-3.77814e-10
+ isrc0=1.4092e-06
+ isrc1=3.15236e-06
+ isrck=0.000110627
+ isnk0=1.34835e-06
+ isnk1=3.22388e-06
+ isnkk=0.000103963
+ iq0=1.30279e-05
+ iq1=0.0360263
+ ispass=0.000108017
+ vtpass=0.427432
+ npass=1.34033
+ lambda=0.0412952
+ vsd0=1.2
+ cgs=3.57956e-13
+ cgd=2.6545e-13
+ cc=9.16818e-12
+ rz=3572.04
+ c1=7.58176e-13
+ ibd=7.31506e-07
+ nutd=0.06498
+ idzd=9.09574e-07
+ cddd=3.18881e-14
+ kd=39.6351
+ imaxd=0.0005
+ tbd=1.00311e-09
+ c2=1.14848e-12
+ ibr=2.5e-06
+ nutr=0.025
+ idzr=2.78409e-06
+ cddr=1e-14
+ kr=32.2206
+ imaxr=0.0005
+ tbr=3e-08
+ kv=1.67899
+ iclamp=1e-05
+ vtlo=0.0275666
+ islo=9.49363e-06
+ vthi=0.0274792
+ ishi=7.71778e-06
+ ts=1.25893e-07
+ ileak=6.99608e-09
+ vin0=2.4
+ vsw=0.5
+ cout=9.21353e-11
