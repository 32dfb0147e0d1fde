* vcm_ref: comparator common mode from VREF
.subckt vcm_ref VREF VCM TOP_SAMPLE BOOST VDD VSS

* switch drivers
Xtrack_bar top_sample_bar TOP_SAMPLE VDD VSS sg13g2_inv_1
Xboost_bar boost_bar BOOST VDD VSS sg13g2_inv_1

* tracking divider: about 20 uA and 12 kOhm while TOP is shorted to VCM
XMtrack_p track_top top_sample_bar VREF VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRtrack_top track_top VCM VSS rppd w=0.5u l=36u
XRtrack_bottom VCM track_bottom VSS rppd w=0.5u l=56u
XMtrack_n track_bottom TOP_SAMPLE VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* preset divider: about 2 kOhm for the 50 ns preset, which takes the array's whole swing
XMboost_p boost_top boost_bar VREF VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRboost_top boost_top VCM VSS rppd w=2u l=23.5u
XRboost_bottom VCM boost_bottom VSS rppd w=2u l=37.5u
XMboost_n boost_bottom BOOST VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reservoir: equal to the array so comparator kickback stays common mode
XCreservoir VCM VSS cap_cmim w=38u l=38u

* wire estimate
Cvcm_wire VCM VSS 30f

.ends vcm_ref
