* Copied by make cards from build/signoff/lomita_rail/spec/model/ff_hot/model.spice
* LOMITA-RAIL macromodel, fitted at ff_hot
.model lomita_rail_fit lomita_rail
+ rtop=76416.8
+ rbot=76416.4
+ cff=6.83896e-13
+ cin=3.31165e-13
+ gm0=2.09356e-05
+ gm1=0.172154
+ vos0=0.000243485
+ vos1=-0.219412
+ fota=7.97516e+06
+ gout0=3.09543e-08
+ gout1=-1.12333e-05
+ vsgq=0.336858
+ gps=-3.78209e-10
+ isrc0=1.40776e-06
+ isrc1=3.1551e-06
+ isrck=0.000110599
+ isnk0=1.34701e-06
+ isnk1=3.22649e-06
+ isnkk=0.000103937
+ iq0=1.31963e-05
+ iq1=0.0360223
+ ispass=0.00010794
+ vtpass=0.427394
+ npass=1.34002
+ lambda=0.0413664
+ vsd0=1.2
+ cgs=3.57939e-13
+ cgd=2.65452e-13
+ cc=9.16817e-12
+ rz=3572.04
+ c1=7.58054e-13
+ ibd=7.33353e-07
+ nutd=0.0650961
+ idzd=9.11389e-07
+ cddd=3.19003e-14
+ kd=39.6447
+ imaxd=0.0005
+ tbd=1.0004e-09
+ c2=1.14829e-12
+ ibr=2.5e-06
+ nutr=0.025
+ idzr=2.78403e-06
+ cddr=1e-14
+ kr=32.2257
+ imaxr=0.0005
+ tbr=3e-08
+ kv=1.67859
+ iclamp=1e-05
+ vtlo=0.0275666
+ islo=9.48863e-06
+ vthi=0.0274792
+ ishi=7.71391e-06
+ ts=1.25893e-07
+ ileak=6.99643e-09
+ vin0=2.4
+ vsw=0.5
+ cout=9.21353e-11
