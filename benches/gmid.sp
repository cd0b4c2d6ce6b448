gm/ID sweep of sg13_hv devices
* Run by scripts/gmid_table.py in build/gmid, which writes one file a device and length.
.lib cornerMOShv.lib mos_tt
.param lch=1u vds=1.0

* device under test, 10 um wide
vdn dn 0 {vds}
vgn gn 0 0
xmn dn gn 0 0 sg13_hv_nmos w=10u l={lch} ng=1

vdp dp 0 {-vds}
vgp gp 0 0
xmp dp gp 0 0 sg13_hv_pmos w=10u l={lch} ng=1

.control
set num_threads=1
foreach l 0.45u 0.6u 1u 2u 4u
  alterparam lch = $l
  reset
  save v(gn) v(gp) i(vdn) i(vdp) @n.xmn.nsg13_hv_nmos[gm] @n.xmn.nsg13_hv_nmos[gds] @n.xmn.nsg13_hv_nmos[cgg]
  save @n.xmp.nsg13_hv_pmos[gm] @n.xmp.nsg13_hv_pmos[gds] @n.xmp.nsg13_hv_pmos[cgg]
  dc vgn 0.3 2.0 0.01
  wrdata nmos_$l -i(vdn) @n.xmn.nsg13_hv_nmos[gm] @n.xmn.nsg13_hv_nmos[gds] @n.xmn.nsg13_hv_nmos[cgg]
  dc vgp -0.3 -2.0 -0.01
  wrdata pmos_$l i(vdp) @n.xmp.nsg13_hv_pmos[gm] @n.xmp.nsg13_hv_pmos[gds] @n.xmp.nsg13_hv_pmos[cgg]
end
.endc
.end
