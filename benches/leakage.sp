saftemp converter leakage: off-switch currents on the held nodes and on the tracked source

* VTOP, VCM and the front-end outputs are held by sources, so each current is read at one operating point. The
* front-end levels are those of fast_hot (D_PTAT 726 and D_VBE 594 of a 1.0 V reference).
.param vptat_level=0.709 vbe_level=0.580 vcm_level=0.6
.csparam vdd_cs = {vdd}

Vsupply vdd 0 {vdd}
Vreference vref 0 {vref}
Vptat vptat 0 {vptat_level}
Vvbe vbe 0 {vbe_level}
Vtop top 0 {vcm_level}
Vcm vcm 0 {vcm_level}

* controls: tracking at DC, then a hold that starts at 10 ns
Vsel sel 0 0
Vtrack track 0 0
Vtop_sample top_sample 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Vboost boost 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vd8 d8 0 0
Vd9 d9 0 {vdd}
Vclock clock 0 0
Vmode mode 0 0

Xmux vptat vbe sel vin vdd 0 input_mux
Xdac vin vref top vcm track top_sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd 0 cdac
Xvcm vref vcm top top_sample boost vdd 0 vcm_ref
Xcmp top vcm clock mode outp outn vdd 0 comparator

.options method=gear reltol=1e-4 klu
.control
* tracking: the plates on VIN, VBE selected (0) and then VPTAT (1)
* The track current is what the array pushes into the selected source. The switch figures are the model's
* junction currents (PSP idb and isb) at the plate and VIN terminals.
alter vtrack dc = $&vdd_cs
foreach channel 0 1
  if $channel = 1
    alter vsel dc = $&vdd_cs
  end
  op
  let ground_na = 0
  let reference_na = 0
  let track_n_na = 0
  let track_p_na = 0
  foreach slice dummy 0 1 2 3 4 5 6 7 8 9
    let ground_na = ground_na + 1e9*@n.xdac.xmgnd_{$slice}.nsg13_lv_nmos[idb]
    let track_n_na = track_n_na + 1e9*(@n.xdac.xmtn_{$slice}.nsg13_lv_nmos[idb] + @n.xdac.xmtn_{$slice}.nsg13_lv_nmos[isb])
    let track_p_na = track_p_na + 1e9*(@n.xdac.xmtp_{$slice}.nsg13_lv_pmos[idb] + @n.xdac.xmtp_{$slice}.nsg13_lv_pmos[isb])
  end
  foreach slice 0 1 2 3 4 5 6 7 8 9
    let reference_na = reference_na + 1e9*@n.xdac.xmref_{$slice}.nsg13_lv_pmos[isb]
  end
  let load_na = 1e9*(i(vptat) + i(vvbe))
  if $channel = 0
    echo "vbe_track_current_na = $&load_na"
    echo "vbe_ground_switches_na = $&ground_na"
    echo "vbe_reference_switches_na = $&reference_na"
    echo "vbe_track_nmos_junctions_na = $&track_n_na"
    echo "vbe_track_pmos_junctions_na = $&track_p_na"
  else
    echo "ptat_track_current_na = $&load_na"
    echo "ptat_ground_switches_na = $&ground_na"
    echo "ptat_reference_switches_na = $&reference_na"
    echo "ptat_track_nmos_junctions_na = $&track_n_na"
    echo "ptat_track_pmos_junctions_na = $&track_p_na"
  end
end

* hold: mid-scale code, every switch to TOP and VCM open, read at the last decision
* The node currents flow into TOP and VCM. Each device figure is the model's current at its terminal on the node.
alter vtrack dc = 0
alter vsel dc = 0
save i(vtop) i(vcm)
+ @n.xvcm.xmboost_p.nsg13_lv_pmos[ide] @n.xvcm.xmisolate_p.nsg13_lv_pmos[ise]
+ @n.xdac.xmtop_n.nsg13_lv_nmos[ide] @n.xdac.xmtop_p.nsg13_lv_pmos[ide]
+ @n.xdac.xmtop_n.nsg13_lv_nmos[ise] @n.xdac.xmtop_p.nsg13_lv_pmos[ise]
+ @n.xdac.xmpreset_n.nsg13_lv_nmos[ide] @n.xdac.xmpreset_p.nsg13_lv_pmos[ide]
+ @n.xdac.xmpreset_n.nsg13_lv_nmos[ise] @n.xdac.xmpreset_p.nsg13_lv_pmos[ise]
+ @n.xdac.xmpreset_p.nsg13_lv_pmos[ibe]
+ @n.xvcm.xmtrack_n.nsg13_lv_nmos[ids] @n.xvcm.xmboost_n.nsg13_lv_nmos[ids]
tran 1n 1.158u
let last = length(time) - 1
let top_na = 1e9*i(vtop)[last]
let vcm_na = 1e9*i(vcm)[last]
let top_drift_mv = 1e3*top_na*1e-9*1.148e-6/2.2e-12
let vcm_drift_mv = 1e3*vcm_na*1e-9*1.148e-6/2.2e-12
let hold_drift_mv = top_drift_mv - vcm_drift_mv
echo "hold_top_current_na = $&top_na"
echo "hold_vcm_current_na = $&vcm_na"
echo "hold_top_drift_mv = $&top_drift_mv"
echo "hold_vcm_drift_mv = $&vcm_drift_mv"
echo "top_minus_vcm_drift_mv = $&hold_drift_mv"
foreach current xvcm.xmboost_p.nsg13_lv_pmos[ide] xvcm.xmisolate_p.nsg13_lv_pmos[ise] xdac.xmtop_n.nsg13_lv_nmos[ide] xdac.xmtop_p.nsg13_lv_pmos[ide] xdac.xmtop_n.nsg13_lv_nmos[ise] xdac.xmtop_p.nsg13_lv_pmos[ise] xdac.xmpreset_n.nsg13_lv_nmos[ide] xdac.xmpreset_p.nsg13_lv_pmos[ide] xdac.xmpreset_n.nsg13_lv_nmos[ise] xdac.xmpreset_p.nsg13_lv_pmos[ise] xdac.xmpreset_p.nsg13_lv_pmos[ibe] xvcm.xmtrack_n.nsg13_lv_nmos[ids] xvcm.xmboost_n.nsg13_lv_nmos[ids]
  let value = 1e9*@n.{$current}
  let value_na = value[last]
  echo "{$current} = $&value_na"
end
.endc
.end
