* Copied by make cards from build/signoff/lomita_rail/spec/model/tt/model.spice
* LOMITA-RAIL macromodel, fitted at tt
.model lomita_rail_fit lomita_rail
+ rtop=122154
+ rbot=122153
+ cff=8.25419e-13
+ cin=3.54704e-13
+ gm0=3.13771e-05
+ gm1=0.207528
+ vos0=0.000130446
+ vos1=-0.111003
+ fota=1.06169e+07
+ gout0=2.37661e-08
+ gout1=-1.19996e-06
+ vsgq=0.522073
+ gps=-4.83098e-10
+ isrc0=1.78718e-06
+ isrc1=4.0699e-06
+ isrck=0.000116963
+ isnk0=1.79819e-06
+ isnk1=4.10432e-06
+ isnkk=0.000119411
+ iq0=1.54792e-05
+ iq1=0.0357493
+ ispass=8.0283e-05
+ vtpass=0.580689
+ npass=1.33864
+ lambda=0.0504244
+ vsd0=0.9
+ cgs=3.42171e-13
+ cgd=2.68268e-13
+ cc=1.01974e-11
+ rz=3906
+ c1=9.0868e-13
+ ibd=9.09383e-07
+ nutd=0.0566479
+ idzd=1.16516e-06
+ cddd=4.11629e-14
+ kd=33.0313
+ imaxd=0.0005
+ tbd=7.49052e-10
+ c2=1.37646e-12
+ ibr=1.8361e-06
+ nutr=0.080838
+ idzr=2.04789e-06
+ cddr=3.97869e-14
+ kr=29.984
+ imaxr=0.000282475
+ tbr=7.70401e-10
+ kv=1.68759
+ iclamp=1e-05
+ vtlo=0.0230063
+ islo=1.10479e-05
+ vthi=0.0231683
+ ishi=8.75906e-06
+ ts=6.30957e-08
+ ileak=-2.94835e-10
+ vin0=2.1
+ vsw=0.5
+ cout=1.02255e-10
