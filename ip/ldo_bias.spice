* ldo_bias
.subckt ldo_bias vin pd ibias_n ibias_p ready vss

* Vgs/R core
XM1 follower_gate resistor_top vss vss sg13_hv_nmos w=20u l=4u        ; W/L 5: Vgs 0.6 V at 1 uA sets I = Vgs/R, L 4u for low CLM
XM2 mirror_gate follower_gate resistor_top vss sg13_hv_nmos w=20u l=2u ; W/L 10: follower, low Vgs for headroom at 1.8 V ss_cold
XM3 mirror_gate mirror_gate vin vin sg13_hv_pmos w=20u l=4u           ; W/L 5: Vsg 0.86 V at 1 uA ss_cold leaves M2 0.23 V
XM4 follower_gate mirror_gate vin vin sg13_hv_pmos w=20u l=4u         ; matches M3, 1:1
XCC follower_gate vss cap_cmim w=18u l=18u                             ; 0.5 pF: dominant pole of the M1-M2 loop, ahead of the 0.4 pF at resistor_top
XR1 resistor_top resistor_1 vss rppd w=0.5u l=146u b=0                ; 8 segments, 600 kOhm: 1 uA at tt; +170 ppm/K
XR2 resistor_1 resistor_2 vss rppd w=0.5u l=146u b=0                  ; segment 2 of 8
XR3 resistor_2 resistor_3 vss rppd w=0.5u l=146u b=0                  ; segment 3 of 8
XR4 resistor_3 resistor_4 vss rppd w=0.5u l=146u b=0                  ; segment 4 of 8
XR5 resistor_4 resistor_5 vss rppd w=0.5u l=146u b=0                  ; segment 5 of 8
XR6 resistor_5 resistor_6 vss rppd w=0.5u l=146u b=0                  ; segment 6 of 8
XR7 resistor_6 resistor_7 vss rppd w=0.5u l=146u b=0                  ; segment 7 of 8
XR8 resistor_7 vss vss rppd w=0.5u l=146u b=0                         ; segment 8 of 8
XCW1 mirror_gate vss cparasitic c=10f                                 ; estimate: five PMOS gates and wiring
XCW2 resistor_top vss cparasitic c=10f                                ; estimate: resistor head and wiring
XCW3 follower_gate vss cparasitic c=3f                                ; estimate: M2 gate wiring

* outputs
XMON ibias_n mirror_gate vin vin sg13_hv_pmos w=20u l=4u              ; copy of M3: 1 uA out to the core's NMOS diode
XMOP ibias_p resistor_top vss vss sg13_hv_nmos w=20u l=4u             ; copy of M1: 1 uA in from the core's PMOS diode

* start-up
XMS follower_gate ready startup_source vin sg13_hv_pmos w=1.2u l=4u   ; lifts M2's gate until ready; W 1.2u charges the 0.5 pF on it within the ramp, R bounds the kick
XMSE startup_source power_down vin vin sg13_hv_pmos w=0.5u l=0.5u     ; switch, open in power-down

* conduction detector
XMDC sense mirror_gate vin vin sg13_hv_pmos w=20u l=4u                ; copy of M3: 1 uA against the fixed sink
XMDF sense enable vss vss sg13_hv_nmos w=0.3u l=100u                  ; fixed sink, 0.2 to 0.4 uA: under half the copy
XMCS sense power_down vss vss sg13_hv_nmos w=0.5u l=0.5u              ; holds sense low in power-down
XCW4 sense vss cparasitic c=3f                                        ; estimate: inverter gate and wiring
XMI1N idle sense vss vss sg13_hv_nmos w=0.5u l=0.5u                   ; inverter, minimum NMOS
XMI1P idle sense vin vin sg13_hv_pmos w=2u l=0.5u                     ; strong PMOS: idle follows VIN first on a ramp
XCI idle vin cap_cmim w=2u l=2u                                       ; 6 fF: idle rides up with a fast VIN ramp
XMI2N ready idle vss vss sg13_hv_nmos w=1u l=0.5u                     ; holds ready low while idle is weak
XMI2P ready idle vin vin sg13_hv_pmos w=0.5u l=1u                     ; weak PMOS, enough for a few fF in the core

* power-down level shift
XMLI enable pd vss vss sg13_hv_nmos w=1u l=0.5u                       ; W/L 2: pd 1.08 V at ss_cold sinks 19 uA against the pull-up
XMLP enable pd vin vin sg13_hv_pmos w=0.3u l=50u                      ; gate at pd: 7 nA at tt with pd high, 0.2 uA pull-up with pd low
XCE enable vin cap_cmim w=3u l=3u                                     ; 13 fF: enable follows a 10 us VIN ramp before the pull-up wakes
XCW5 enable vss cparasitic c=3f                                       ; estimate: five gates and wiring
XMPIN power_down enable vss vss sg13_hv_nmos w=0.5u l=0.5u            ; VIN-level power-down, minimum inverter
XMPIP power_down enable vin vin sg13_hv_pmos w=1u l=0.5u              ; twice the NMOS for a middle trip point

* power-down clamps
XMCB follower_gate power_down vss vss sg13_hv_nmos w=0.5u l=0.5u      ; stops M2 and so the resistor current
XMCP mirror_gate enable vin vin sg13_hv_pmos w=0.5u l=0.5u            ; shuts M3, M4 and the PMOS outputs
.ends ldo_bias
