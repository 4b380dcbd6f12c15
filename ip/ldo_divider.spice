* ldo_divider

.subckt ldo_divider sense fb vss

* upper half, four rhigh units
* each unit 2u x 43u, 30 kOhm: 5 uA at 1.2 V; 2u width keeps the ratio mismatch near 0.2%
XRU1 sense upper_1 vss rhigh w=2u l=43u b=0
XRU2 upper_1 upper_2 vss rhigh w=2u l=43u b=0
XRU3 upper_2 upper_3 vss rhigh w=2u l=43u b=0
XRU4 upper_3 fb vss rhigh w=2u l=43u b=0

* lower half, four rhigh units
XRL1 fb lower_1 vss rhigh w=2u l=43u b=0
XRL2 lower_1 lower_2 vss rhigh w=2u l=43u b=0
XRL3 lower_2 lower_3 vss rhigh w=2u l=43u b=0
XRL4 lower_3 vss vss rhigh w=2u l=43u b=0

* feed-forward capacitor across the upper half
* 26u x 26u cmim, 1 pF: cancels the pole of the OTA input capacitance on 60 kOhm
* Top plate on fb: the bottom plate's substrate capacitance then sits on sense, driven by vout.
XCFF fb sense cap_cmim w=26u l=26u

.ends ldo_divider
