LOMITA-RAIL headroom: slow load sweep from 0 to 1 mA, margin of Vds over Vdsat
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 pwl(0 0 10u {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)

* no load to 60 us, ramp to 10 uA by 80 us, held to 100 us, ramp to 1 mA by 300 us, held 20 us
VILOAD iload 0 pwl(0 0 60u 0 80u 10u 100u 10u 300u 1m 320u 1m)
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
* signal-path devices of the OTA and the boost's bias sinks
* PSP gives vds and vdss as magnitudes for both polarities.
save @n.xdut.xcore.xota.xmll.nsg13_hv_pmos[vds] @n.xdut.xcore.xota.xmll.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.xota.xmlr.nsg13_hv_pmos[vds] @n.xdut.xcore.xota.xmlr.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.xota.xmtf.nsg13_hv_pmos[vds] @n.xdut.xcore.xota.xmtf.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.xota.xmta.nsg13_hv_pmos[vds] @n.xdut.xcore.xota.xmta.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.xota.xm1.nsg13_hv_pmos[vds] @n.xdut.xcore.xota.xm1.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.xota.xm2.nsg13_hv_pmos[vds] @n.xdut.xcore.xota.xm2.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.xota.xmls.nsg13_hv_pmos[vds] @n.xdut.xcore.xota.xmls.nsg13_hv_pmos[vdss]
save @n.xdut.xboost.xprs.nsg13_hv_pmos[vds] @n.xdut.xboost.xprs.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.xota.xmcnl.nsg13_hv_nmos[vds] @n.xdut.xcore.xota.xmcnl.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.xota.xmcnr.nsg13_hv_nmos[vds] @n.xdut.xcore.xota.xmcnr.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.xota.xmsfl.nsg13_hv_nmos[vds] @n.xdut.xcore.xota.xmsfl.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.xota.xmsfr.nsg13_hv_nmos[vds] @n.xdut.xcore.xota.xmsfr.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.xota.xmsal.nsg13_hv_nmos[vds] @n.xdut.xcore.xota.xmsal.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.xota.xmsar.nsg13_hv_nmos[vds] @n.xdut.xcore.xota.xmsar.nsg13_hv_nmos[vdss]
save @n.xdut.xboost.xnds.nsg13_hv_nmos[vds] @n.xdut.xboost.xnds.nsg13_hv_nmos[vdss]
save @n.xdut.xboost.xnlb.nsg13_hv_nmos[vds] @n.xdut.xboost.xnlb.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.xota.xmcnl.nsg13_hv_nmos[ids] @n.xdut.xcore.xota.xmcnr.nsg13_hv_nmos[ids]
save v(vout) v(xdut.xcore.replica)
tran 50n 320u 0 200n

* margin of each device
let xmll = @n.xdut.xcore.xota.xmll.nsg13_hv_pmos[vds] - @n.xdut.xcore.xota.xmll.nsg13_hv_pmos[vdss]
let xmlr = @n.xdut.xcore.xota.xmlr.nsg13_hv_pmos[vds] - @n.xdut.xcore.xota.xmlr.nsg13_hv_pmos[vdss]
let xmtf = @n.xdut.xcore.xota.xmtf.nsg13_hv_pmos[vds] - @n.xdut.xcore.xota.xmtf.nsg13_hv_pmos[vdss]
let xmta = @n.xdut.xcore.xota.xmta.nsg13_hv_pmos[vds] - @n.xdut.xcore.xota.xmta.nsg13_hv_pmos[vdss]
let xm1 = @n.xdut.xcore.xota.xm1.nsg13_hv_pmos[vds] - @n.xdut.xcore.xota.xm1.nsg13_hv_pmos[vdss]
let xm2 = @n.xdut.xcore.xota.xm2.nsg13_hv_pmos[vds] - @n.xdut.xcore.xota.xm2.nsg13_hv_pmos[vdss]
let xmls = @n.xdut.xcore.xota.xmls.nsg13_hv_pmos[vds] - @n.xdut.xcore.xota.xmls.nsg13_hv_pmos[vdss]
let xprs = @n.xdut.xboost.xprs.nsg13_hv_pmos[vds] - @n.xdut.xboost.xprs.nsg13_hv_pmos[vdss]
let xmcnl = @n.xdut.xcore.xota.xmcnl.nsg13_hv_nmos[vds] - @n.xdut.xcore.xota.xmcnl.nsg13_hv_nmos[vdss]
let xmcnr = @n.xdut.xcore.xota.xmcnr.nsg13_hv_nmos[vds] - @n.xdut.xcore.xota.xmcnr.nsg13_hv_nmos[vdss]
let xmsfl = @n.xdut.xcore.xota.xmsfl.nsg13_hv_nmos[vds] - @n.xdut.xcore.xota.xmsfl.nsg13_hv_nmos[vdss]
let xmsfr = @n.xdut.xcore.xota.xmsfr.nsg13_hv_nmos[vds] - @n.xdut.xcore.xota.xmsfr.nsg13_hv_nmos[vdss]
let xmsal = @n.xdut.xcore.xota.xmsal.nsg13_hv_nmos[vds] - @n.xdut.xcore.xota.xmsal.nsg13_hv_nmos[vdss]
let xmsar = @n.xdut.xcore.xota.xmsar.nsg13_hv_nmos[vds] - @n.xdut.xcore.xota.xmsar.nsg13_hv_nmos[vdss]
let xnds = @n.xdut.xboost.xnds.nsg13_hv_nmos[vds] - @n.xdut.xboost.xnds.nsg13_hv_nmos[vdss]
let xnlb = @n.xdut.xboost.xnlb.nsg13_hv_nmos[vds] - @n.xdut.xboost.xnlb.nsg13_hv_nmos[vdss]

* least margin over the sweep, 40 us (settled, no load) to the end
let worst = 1e30
foreach dev xmll xmlr xmtf xmta xm1 xm2 xmls xprs xmcnl xmcnr xmsfl xmsfr xmsal xmsar xnds xnlb
* A measure that fails keeps this value, and the row fails with it.
  let least = -1
  meas tran least min $dev from=40u to=320u
  let least_mv = least * 1000
  echo "margin of $dev: $&least_mv mV"
  let worst = min(worst, least)
end
let headroom_mv = worst * 1000
echo "headroom_mv = $&headroom_mv"

* replica drain against vout, settled at 10 uA and 1 mA
let offset = v(xdut.xcore.replica) - v(vout)
meas tran replica_light find offset at=99u
meas tran replica_full find offset at=319u
let replica_light_mv = abs(replica_light) * 1000
let replica_full_mv = abs(replica_full) * 1000
echo "replica_offset_mv = $&replica_light_mv"
echo "replica_offset_mv = $&replica_full_mv"

* least folding-branch current over the sweep
let fold = min(@n.xdut.xcore.xota.xmcnl.nsg13_hv_nmos[ids], @n.xdut.xcore.xota.xmcnr.nsg13_hv_nmos[ids])
meas tran fold_least min fold from=40u to=320u
let fold_min_ua = fold_least * 1e6
echo "fold_min_ua = $&fold_min_ua"
meas tran vout_lowest min v(vout)
echo "vout_min_v = $&vout_lowest"
.endc
.end

