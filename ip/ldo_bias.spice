* ldo_bias
.subckt ldo_bias vin pd ibias_n ibias_p ready vss

* Vgs/R core
XM1 follower_gate resistor_top vss vss sg13_hv_nmos w=20u l=4u        ; W/L 5: Vgs 0.6 V at 1 uA sets I = Vgs/R, L 4u for low CLM
XM2 mirror_gate follower_gate resistor_top vss sg13_hv_nmos w=20u l=2u ; W/L 10: follower, low Vgs for headroom at 1.8 V ss_cold
XM3 mirror_gate mirror_gate vin vin sg13_hv_pmos w=20u l=4u           ; W/L 5: Vsg 0.86 V at 1 uA ss_cold leaves M2 0.23 V
XM4 follower_gate mirror_gate vin vin sg13_hv_pmos w=20u l=4u         ; matches M3, 1:1
XCC follower_gate vss cap_cmim w=18u l=18u                             ; 0.5 pF: dominant pole of the M1-M2 loop, ahead of the 0.4 pF at resistor_top
XR1 resistor_top resistor_1 vss rppd w=0.5u l=73u b=0                 ; 16 segments, 600 kOhm: 1 uA at tt; +170 ppm/K
XR2 resistor_1 resistor_2 vss rppd w=0.5u l=73u b=0                   ; segment 2 of 16
XR3 resistor_2 resistor_3 vss rppd w=0.5u l=73u b=0                   ; segment 3 of 16
XR4 resistor_3 resistor_4 vss rppd w=0.5u l=73u b=0                   ; segment 4 of 16
XR5 resistor_4 resistor_5 vss rppd w=0.5u l=73u b=0                   ; segment 5 of 16
XR6 resistor_5 resistor_6 vss rppd w=0.5u l=73u b=0                   ; segment 6 of 16
XR7 resistor_6 resistor_7 vss rppd w=0.5u l=73u b=0                   ; segment 7 of 16
XR8 resistor_7 resistor_8 vss rppd w=0.5u l=73u b=0                   ; segment 8 of 16
XR9 resistor_8 resistor_9 vss rppd w=0.5u l=73u b=0                   ; segment 9 of 16
XR10 resistor_9 resistor_10 vss rppd w=0.5u l=73u b=0                 ; segment 10 of 16
XR11 resistor_10 resistor_11 vss rppd w=0.5u l=73u b=0                ; segment 11 of 16
XR12 resistor_11 resistor_12 vss rppd w=0.5u l=73u b=0                ; segment 12 of 16
XR13 resistor_12 resistor_13 vss rppd w=0.5u l=73u b=0                ; segment 13 of 16
XR14 resistor_13 resistor_14 vss rppd w=0.5u l=73u b=0                ; segment 14 of 16
XR15 resistor_14 resistor_15 vss rppd w=0.5u l=73u b=0                ; segment 15 of 16
XR16 resistor_15 vss vss rppd w=0.5u l=73u b=0                        ; segment 16 of 16

* outputs
XMON ibias_n mirror_gate vin vin sg13_hv_pmos w=20u l=4u              ; copy of M3: 1 uA out to the core's NMOS diode
XMOP ibias_p resistor_top vss vss sg13_hv_nmos w=20u l=4u             ; copy of M1: 1 uA in from the core's PMOS diode

* start-up
XMS follower_gate started startup_source vin sg13_hv_pmos w=1.2u l=4u ; lifts M2's gate until the mirror conducts; W 1.2u charges the 0.5 pF on it within the ramp, R bounds the kick
XMSE startup_source power_down vin vin sg13_hv_pmos w=0.5u l=0.5u     ; switch, open in power-down

* conduction detector: ends start-up once the mirror conducts
* A conducting mirror holds M2's gate up by itself (M4), so start-up may end here; ready
* does not switch the start-up device, so it cannot relax against it. ready and the supply
* check wait for this detector too: it reads the mirror's own current, so the power-up order
* does not rest on charge that enable or fault kept from before a loss of VIN.
XMDC sense mirror_gate vin vin sg13_hv_pmos w=20u l=4u                ; copy of M3: 1 uA against the fixed sink
XMDF sense vin vss vss sg13_hv_nmos w=0.3u l=100u                     ; fixed sink, 0.2 to 0.4 uA: under half the copy
XCS sense vss cap_cmim w=8u l=8u                                      ; 100 fF: holds sense low against the sink's channel charge on a VIN ramp
XMCS sense power_down vss vss sg13_hv_nmos w=0.5u l=0.5u              ; holds sense low in power-down
XMI1N idle sense vss vss sg13_hv_nmos w=0.5u l=0.5u                   ; inverter, minimum NMOS
XMI1P idle sense vin vin sg13_hv_pmos w=2u l=0.5u                     ; strong PMOS: idle follows VIN first on a ramp
XCI idle vin cap_cmim w=2u l=2u                                       ; 6 fF: idle rides up with a fast VIN ramp
XMI2N started idle vss vss sg13_hv_nmos w=1u l=0.5u                   ; holds started low while idle is weak
XMI2P started idle vin vin sg13_hv_pmos w=0.5u l=1u                   ; weak PMOS, enough for the start-up gate

* regulation detector: ready
* The M1 copy conducts only once the Vgs/R loop regulates (M1 carries femtoamps while the
* mirror runs on start-up current below VIN 1.45 V at ss_cold). At ff_hot the loop already
* regulates at VIN 1.05 V, below the 1.15 V brown-out level where the regulator cannot work,
* so a supply check joins it in series. fault is held at VIN until the mirror conducts.
XMRP fault mirror_gate vin vin sg13_hv_pmos w=2u l=4u                 ; 1:10 copy of M3: 0.1 uA pull-up, trips at M1 near 10% of the mirror
XMRV fault supply_ok regulating vss sg13_hv_nmos w=1u l=0.5u          ; switch: passes the M1 copy only with VIN above the supply check; 1u/0.5u: short, its drop at 0.1 uA is small
XMRM regulating resistor_top vss vss sg13_hv_nmos w=10u l=2u          ; copy of M1 at its W/L 5, quarter gate: off until the loop regulates
XMRR fault enable vin vin sg13_hv_pmos w=0.5u l=0.5u                  ; holds fault at VIN in power-down
XMRS fault started vin vin sg13_hv_pmos w=0.5u l=0.5u                 ; holds fault at VIN until the mirror conducts
XCF fault vin cap_cmim w=2u l=2u                                      ; 6 fF: fault rides up with a fast VIN ramp
XMRN ready fault vss vss sg13_hv_nmos w=1u l=0.5u                     ; ready low while fault is high, also at VIN 1.15 V
XMRQ ready fault vin vin sg13_hv_pmos w=1u l=0.5u                     ; drives the 20 fF ready line and the OTA's hold gate

* supply check: supply_ok high from VIN 1.27 V at ss_cold, 1.37 V at tt, 1.29 V at ff_hot (slow ramp)
* A long PMOS with Vsg = VIN sits near its zero temperature coefficient at this current, so
* its current is one function of VIN at every corner; it must outrun a fifth of the mirror.
* A 1:5 sink, with the PMOS short enough to match it, doubles the current that moves
* supply_ok against a 1:10 check, so on a 10 us ramp at ss and 105 C it passes within
* 0.2 V of VIN beyond its threshold. With no mirror current there is no sink and the check
* would pass at any VIN, so the long PMOS waits for the conduction detector.
XMVP supply_ok idle vin vin sg13_hv_pmos w=0.3u l=13u                 ; 0.2 uA at Vsg 1.3 to 1.4 V, spread 0.1 V over the corners; off until the mirror conducts
XMVQ supply_ref mirror_gate vin vin sg13_hv_pmos w=4u l=4u            ; 1:5 copy of M3: 0.16 to 0.22 uA
XMVD supply_ref supply_ref vss vss sg13_hv_nmos w=2u l=4u             ; diode for it
XMVN supply_ok supply_ref vss vss sg13_hv_nmos w=2u l=4u              ; 1:1 of the diode: the sink the long PMOS must outrun

* power-down level shift
XMLI enable pd vss vss sg13_hv_nmos w=1u l=0.5u                       ; W/L 2: pd 1.08 V at ss_cold sinks 19 uA against the pull-up
XMLP enable pd vin vin sg13_hv_pmos w=0.3u l=50u                      ; gate at pd: 7 nA at tt with pd high, 0.2 uA pull-up with pd low
XCE enable vin cap_cmim w=5u l=5u                                     ; 38 fF, past the 22 fF of wiring to vss: enable follows a 10 us VIN ramp before the pull-up wakes
XMPIN power_down enable vss vss sg13_hv_nmos w=0.5u l=0.5u            ; VIN-level power-down, minimum inverter
XMPIP power_down enable vin vin sg13_hv_pmos w=1u l=0.5u              ; twice the NMOS for a middle trip point

* power-down clamps
XMCB follower_gate power_down vss vss sg13_hv_nmos w=0.5u l=0.5u      ; stops M2 and so the resistor current
XMCP mirror_gate enable vin vin sg13_hv_pmos w=0.5u l=0.5u            ; shuts M3, M4 and the PMOS outputs

* bias order at the release of pd
XMPH ibias_p supply_ok vin vin sg13_hv_pmos w=2u l=0.5u               ; holds ibias_p at VIN until the supply check passes: the OTA's tail and ibias_b start after its sinks, with VIN up to regulating; 2u/0.5u keeps it within 40 mV of VIN under M1's start-up surge
.ends ldo_bias
