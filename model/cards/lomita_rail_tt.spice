* Copied by make cards from build/signoff/lomita_rail/spec/model/tt/model.spice
* LOMITA-RAIL macromodel, fitted at tt
.model lomita_rail_fit lomita_rail
+ rtop=122154
+ rbot=122154
+ cff=8.25568e-13
+ cin=3.54777e-13
+ gm0=3.14038e-05
+ gm1=0.207525
+ vos0=0.000119014
+ vos1=-0.0994062
+ fota=1.06205e+07
+ gout0=2.35867e-08
+ gout1=1.16708e-07
+ vsgq=0.522072
+ gps=-2.28397e-10
+ isrc0=1.78909e-06
+ isrc1=4.07371e-06
+ isrck=0.000116962
+ isnk0=1.79933e-06
+ isnk1=4.10831e-06
+ isnkk=0.00011941
+ iq0=1.52896e-05
+ iq1=0.035749
+ ispass=8.04055e-05
+ vtpass=0.580762
+ npass=1.33919
+ lambda=0.0500733
+ vsd0=0.9
+ cgs=3.4218e-13
+ cgd=2.68267e-13
+ cc=1.01974e-11
+ rz=3905.99
+ c1=8.82477e-13
+ ibd=1.38874e-07
+ nutd=0.0330844
+ idzd=2.31187e-07
+ cddd=1.45139e-14
+ kd=34.6463
+ imaxd=0.000318503
+ tbd=5.67759e-10
+ c2=1.33677e-12
+ ibr=2.5e-06
+ nutr=0.1
+ idzr=2.74697e-06
+ cddr=2.99231e-14
+ kr=29.3972
+ imaxr=0.0005
+ tbr=7.03941e-10
+ kv=1.65906
+ iclamp=1e-05
+ vtlo=0.0211193
+ islo=1.07314e-05
+ vthi=0.021251
+ ishi=8.82988e-06
+ ts=4.46684e-08
+ ileak=-7.35522e-11
+ vin0=2.1
+ vsw=0.5
+ cout=1.01757e-10
