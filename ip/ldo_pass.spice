* ldo_pass

.subckt ldo_pass vin gate vout replica

* pass device
* W 600u L 0.5u: 1 mA at ss_cold with Vsd 0.6 V, Vsg 0.94 V; 240 fingers of 2.5u
XMPASS vout gate vin vin sg13_hv_pmos w=600u l=0.5u ng=240

* replica, one finger of the same array
* 1:240 copy of the pass device; its drain is held at vout by the OTA's cascode
XMREP replica gate vin vin sg13_hv_pmos w=2.5u l=0.5u ng=1

.ends ldo_pass
