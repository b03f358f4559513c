* sg13_lv NMOS figures behind the core sizing

* linear region, MR and MN3 geometries of fb_core
xmr dr g 0 0 sg13_lv_nmos w=1u l=129u
xmn3 d3 g 0 0 sg13_lv_nmos w=1u l=172u
vdr dr 0 0.05
vd3 d3 0 0.05
vg g 0 0

* diode, W/L = 1
xsat gs gs 0 0 sg13_lv_nmos w=1u l=1u
igs 0 gs 100n

.control
* V_GS at 100 nA and 1 uA, at the corner temperature
op
let vgs_mv = v(gs)*1000
echo "vgs_100n_mv = $&vgs_mv"
alter igs dc=1u
op
let vgs_mv = v(gs)*1000
echo "vgs_1u_mv = $&vgs_mv"

* V_T by the maximum-gm linear extrapolation, at 0 C and 70 C
foreach t 0 70
  option temp=$t
  dc vg 0 1 0.002
  let idr = -i(vdr)
  let id3 = -i(vd3)
  let gmr = deriv(idr)
  let gm3 = deriv(id3)
  meas dc gmr_max max gmr
  meas dc gm3_max max gm3
  let gmr_knee = gmr_max*0.999
  let gm3_knee = gm3_max*0.999
  meas dc vgr_pk when gmr=gmr_knee cross=1
  meas dc vg3_pk when gm3=gm3_knee cross=1
  meas dc idr_pk find idr at=vgr_pk
  meas dc id3_pk find id3 at=vg3_pk
  let vt_mr = vgr_pk - idr_pk/gmr_max - 0.025
  let vt_mn3 = vg3_pk - id3_pk/gm3_max - 0.025
  set vt_mr_$t = "$&vt_mr"
  set vt_mn3_$t = "$&vt_mn3"
  set beta_mr_$t = "$&gmr_max"
end

let kappa_mr = ($vt_mr_0 - $vt_mr_70)/70*1000
let kappa_mn3 = ($vt_mn3_0 - $vt_mn3_70)/70*1000
let mobility_exp = ln($beta_mr_0/$beta_mr_70)/ln(343.15/273.15)
let delta_vt = ($vt_mr_0 - $vt_mn3_0)*1000
echo "kappa_mr_mv_per_k = $&kappa_mr"
echo "kappa_mn3_mv_per_k = $&kappa_mn3"
echo "mobility_exp = $&mobility_exp"
echo "delta_vt_mr_mn3_mv = $&delta_vt"
.endc
.end
