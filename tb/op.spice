* op: operating point of every core device at the corner
.include tb/core_loads.spice
.options method=gear reltol=1e-4

.control
op
let ic_na = i(vm_itrim)*1e9
echo "ic_na = $&ic_na"

* figure names are built from a device or node name and these endings
set in_mv = _mv
set in_na = _na
set in_gm = _gm_per_a
set in_margin = _margin_mv

* node voltages
foreach node vgp vgr vcpc itrim
  let mv = v($node)*1000
  echo "v_$node$in_mv = $&mv"
end
set core = xcore.
foreach node vgc vgn nd2 vx vm p1
  let mv = v($core$node)*1000
  echo "v_$node$in_mv = $&mv"
end

* current, gm/I and saturation margin; the margin is V_DS - V_DSsat, negative in triode
set ids = .nsg13_lv_nmos[ids]
set gm = .nsg13_lv_nmos[gm]
set vds = .nsg13_lv_nmos[vds]
set vdss = .nsg13_lv_nmos[vdss]
foreach dev mn1 mn2 mnc1 mnc2 mr mn3 mn4 mn6
  let id = abs(@n.xcore.x$dev$ids)
  let gmi = abs(@n.xcore.x$dev$gm)/id
  let margin = (abs(@n.xcore.x$dev$vds) - abs(@n.xcore.x$dev$vdss))*1000
  let idn = id*1e9
  echo "$dev$in_na = $&idn"
  echo "$dev$in_gm = $&gmi"
  echo "$dev$in_margin = $&margin"
end

set ids = .nsg13_lv_pmos[ids]
set gm = .nsg13_lv_pmos[gm]
set vds = .nsg13_lv_pmos[vds]
set vdss = .nsg13_lv_pmos[vdss]
* one half of each mirror unit, as drawn
foreach dev mp1a mp2a mp3a mc1 mc2 mc3 mp7a mc7 mp8 mc8 mb
  let id = abs(@n.xcore.x$dev$ids)
  let gmi = abs(@n.xcore.x$dev$gm)/id
  let margin = (abs(@n.xcore.x$dev$vds) - abs(@n.xcore.x$dev$vdss))*1000
  let idn = id*1e9
  echo "$dev$in_na = $&idn"
  echo "$dev$in_gm = $&gmi"
  echo "$dev$in_margin = $&margin"
end
.endc
.end
