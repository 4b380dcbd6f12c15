* Copied by make cards from build/signoff/lomita_rail/spec/model/ff_hot/model.spice
* LOMITA-RAIL macromodel, fitted at ff_hot
.model lomita_rail_fit lomita_rail
+ rtop=76416.9
+ rbot=76416.6
+ cff=6.83939e-13
+ cin=3.31191e-13
+ gm0=2.09535e-05
+ gm1=0.172153
+ vos0=0.000220643
+ vos1=-0.198572
+ fota=7.97653e+06
+ gout0=3.0734e-08
+ gout1=-1.06046e-05
+ vsgq=0.336868
+ gps=-1.31984e-10
+ isrc0=1.40987e-06
+ isrc1=3.15526e-06
+ isrck=0.000110608
+ isnk0=1.348e-06
+ isnk1=3.22697e-06
+ isnkk=0.000103945
+ iq0=1.30305e-05
+ iq1=0.0360292
+ ispass=0.000107954
+ vtpass=0.427401
+ npass=1.34008
+ lambda=0.040846
+ vsd0=1.2
+ cgs=3.57954e-13
+ cgd=2.6545e-13
+ cc=9.16815e-12
+ rz=3572.03
+ c1=7.36049e-13
+ ibd=2.88509e-07
+ nutd=0.044966
+ idzd=4.07728e-07
+ cddd=1.61194e-14
+ kd=39.4388
+ imaxd=0.000286185
+ tbd=8.68724e-10
+ c2=1.11496e-12
+ ibr=1.50994e-06
+ nutr=0.0933498
+ idzr=1.67436e-06
+ cddr=2.33986e-14
+ kr=34.7275
+ imaxr=0.000286853
+ tbr=9.60948e-10
+ kv=1.69993
+ iclamp=1e-05
+ vtlo=0.0255906
+ islo=9.2165e-06
+ vthi=0.0255718
+ ishi=7.54012e-06
+ ts=4.46684e-08
+ ileak=7.29933e-09
+ vin0=2.4
+ vsw=0.5
+ cout=9.16377e-11
