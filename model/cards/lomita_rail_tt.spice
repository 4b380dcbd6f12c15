* Copied by make cards from build/signoff/lomita_rail/spec/model/tt/model.spice
* LOMITA-RAIL macromodel, fitted at tt
.model lomita_rail_fit lomita_rail
+ rtop=122154
+ rbot=122153
+ cff=8.2542e-13
+ cin=3.54704e-13
+ gm0=3.13772e-05
+ gm1=0.207528
+ vos0=0.000130443
+ vos1=-0.111
+ fota=1.06169e+07
+ gout0=2.3766e-08
+ gout1=-1.19989e-06
+ vsgq=0.522075
+ gps=-4.83098e-10
+ isrc0=1.78718e-06
+ isrc1=4.06991e-06
+ isrck=0.000116966
+ isnk0=1.79819e-06
+ isnk1=4.10433e-06
+ isnkk=0.000119413
+ iq0=1.52789e-05
+ iq1=0.0357496
+ ispass=8.02885e-05
+ vtpass=0.580692
+ npass=1.33867
+ lambda=0.0504244
+ vsd0=0.9
+ cgs=3.42173e-13
+ cgd=2.68268e-13
+ cc=1.01974e-11
+ rz=3905.99
+ c1=9.08681e-13
+ ibd=9.09384e-07
+ nutd=0.0566479
+ idzd=1.16517e-06
+ cddd=4.11628e-14
+ kd=33.0313
+ imaxd=0.0005
+ tbd=7.49053e-10
+ c2=1.37646e-12
+ ibr=1.83607e-06
+ nutr=0.0808371
+ idzr=2.04786e-06
+ cddr=3.97866e-14
+ kr=29.984
+ imaxr=0.000282451
+ tbr=7.70409e-10
+ kv=1.68759
+ iclamp=1e-05
+ vtlo=0.0230063
+ islo=1.10479e-05
+ vthi=0.0231683
+ ishi=8.75909e-06
+ ts=6.30957e-08
+ ileak=-2.73028e-10
+ vin0=2.1
+ vsw=0.5
+ cout=1.02255e-10
