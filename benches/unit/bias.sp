Bias unit bench

* Supply and reference
* vdd and the held outputs ramp from 0 in 1 us for the start-up check. The operating point
* and the sweeps use the DC values.
vsupply vdd_source 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply vdd_source vdd 1
vmeter_bias vdd vdd_bias 0
iref vdd iref dc 10u pwl(0 0 1u 10u)
rref_shunt vdd iref 10meg

xbias iref vbp vbpc vbdac vdd_bias 0 bias

* Gate load of the bias lines
* vbdac carries the gates of the 64 trim DAC units, about 11 pF.
cload_vbp vbp vdd 2p
cload_vbpc vbpc vdd 1p
cload_vbdac vbdac vdd 12p

* PMOS unit at vdd - 1.0 V
xpunit_src punit_mid vbp vdd vdd sg13_hv_pmos w=12u l=1u
xpunit_cas punit_out vbpc punit_mid vdd sg13_hv_pmos w=12u l=0.5u
rpunit punit_out punit_hold 1k
vpunit punit_hold 0 dc {vdd-1.0} pwl(0 0 1u {vdd-1.0})

* NMOS unit at 0.5 V
xnunit_src nunit_mid xbias.vbn 0 0 sg13_hv_nmos w=4u l=1u
xnunit_cas nunit_out xbias.vbnc nunit_mid 0 sg13_hv_nmos w=4u l=0.5u
rnunit nunit_out nunit_hold 1k
vnunit nunit_hold 0 dc 0.5 pwl(0 0 1u 0.5)

* Trim DAC unit at 0.8 V
xdunit dunit_out vbdac vdd vdd sg13_hv_pmos w=2u l=20u
rdunit dunit_out dunit_hold 1k
vdunit dunit_hold 0 dc 0.8 pwl(0 0 1u 0.8)

.control
set num_threads=1

* Measure the operating point
op
let ip_unit_ua = i(vpunit) * 1e6
let in_unit_ua = -i(vnunit) * 1e6
let idac_unit_ua = i(vdunit) * 1e6
let ivdd_ua = i(vmeter_bias) * 1e6
let iref_ua = 10 + (v(vdd) - v(iref)) / 10e6 * 1e6
let vds_margin_p_mv = (v(vdd) - v(punit_mid) - @n.xpunit_src.nsg13_hv_pmos[vdss]) * 1e3
let vds_margin_n_mv = (v(nunit_mid) - @n.xnunit_src.nsg13_hv_nmos[vdss]) * 1e3
let vds_margin_pc_mv = (v(punit_mid) - v(punit_out) - @n.xpunit_cas.nsg13_hv_pmos[vdss]) * 1e3
let vds_margin_nc_mv = (v(nunit_out) - v(nunit_mid) - @n.xnunit_cas.nsg13_hv_nmos[vdss]) * 1e3
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbn_v = v(xbias.vbn)
let vbnc_v = v(xbias.vbnc)
let vbdac_v = v(vbdac)
echo "ip_unit_ua = $&ip_unit_ua"
echo "in_unit_ua = $&in_unit_ua"
echo "idac_unit_ua = $&idac_unit_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "iref_ua = $&iref_ua"
echo "vds_margin_p_mv = $&vds_margin_p_mv"
echo "vds_margin_n_mv = $&vds_margin_n_mv"
echo "vds_margin_pc_mv = $&vds_margin_pc_mv"
echo "vds_margin_nc_mv = $&vds_margin_nc_mv"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbdac_v = $&vbdac_v"

* Keep the operating point for the start-up check
set ip_op = $&ip_unit_ua
set in_op = $&in_unit_ua
set idac_op = $&idac_unit_ua
let vdd_op = v(vdd)
set vdd_op = $&vdd_op

* Find the highest PMOS unit output with the current within 1 % of its rated value
dc vpunit 1.2 3.4 0.01
let ip_sweep = i(vpunit)
let vp_sweep = v(punit_hold)
let p_index = 0
let p_top = vp_sweep[0]
dowhile p_index lt length(ip_sweep)
  if ip_sweep[p_index] ge 0.99 * $ip_op * 1e-6
    let p_top = vp_sweep[p_index]
  end
  let p_index = p_index + 1
end
let p_headroom_v = $vdd_op - p_top
echo "p_headroom_v = $&p_headroom_v"

* Find the lowest NMOS unit output with the current within 1 %
dc vnunit 0.1 1.2 0.01
let in_sweep = -i(vnunit)
let vn_sweep = v(nunit_hold)
let n_index = length(in_sweep) - 1
let n_floor_v = vn_sweep[n_index]
dowhile n_index ge 0
  if in_sweep[n_index] ge 0.99 * $in_op * 1e-6
    let n_floor_v = vn_sweep[n_index]
  end
  let n_index = n_index - 1
end
echo "n_floor_v = $&n_floor_v"

* Ramp vdd from 0 and check the unit currents 4 us later
tran 5n 5u
let last = length(time) - 1
let ip_ramp_ua = i(vpunit)[last] * 1e6
let in_ramp_ua = -i(vnunit)[last] * 1e6
let idac_ramp_ua = i(vdunit)[last] * 1e6
let startup_ok = abs(ip_ramp_ua / $ip_op - 1) lt 0.01 and abs(in_ramp_ua / $in_op - 1) lt 0.01 and abs(idac_ramp_ua / $idac_op - 1) lt 0.01
echo "ip_ramp_ua = $&ip_ramp_ua"
echo "in_ramp_ua = $&in_ramp_ua"
echo "idac_ramp_ua = $&idac_ramp_ua"
echo "startup_ok = $&startup_ok"
.endc
.end
