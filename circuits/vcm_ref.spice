* vcm_ref: comparator common mode from VREF
.subckt vcm_ref VREF VCM TOP TOP_SAMPLE BOOST VDD VSS

* switch drivers
Xtrack_bar top_sample_bar TOP_SAMPLE VDD VSS sg13g2_inv_1
Xboost_bar boost_bar BOOST VDD VSS sg13g2_inv_1

* divider rails
* With their sources on VSS and VREF, the open divider switches leaked 27 nA out of VCM at ff and 125 degC, 14 mV
* over a conversion. While a divider is off, its ground rail is lifted to VDD and its reference rail dropped to VSS,
* so every open divider switch sees a VGS of about -0.6 V. The PMOS switches sit in a well at VREF, which halves
* the leakage of their junctions on the VCM side.
XMtrack_ground track_ground TOP_SAMPLE VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtrack_lift track_ground TOP_SAMPLE VDD VDD sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtrack_reference track_reference top_sample_bar VREF VREF sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMtrack_drop track_reference top_sample_bar VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMboost_ground boost_ground BOOST VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMboost_lift boost_ground BOOST VDD VDD sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMboost_reference boost_reference boost_bar VREF VREF sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMboost_drop boost_reference boost_bar VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* tracking divider: about 40 uA and 6 kOhm while TOP is shorted to VCM
XMtrack_p track_top top_sample_bar track_reference VREF sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRtrack_top track_top divider VSS rppd w=1u l=36u
XRtrack_bottom divider track_bottom VSS rppd w=1u l=56u
XMtrack_n track_bottom TOP_SAMPLE track_ground VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tracking divider isolation
* The tracking divider reaches VCM, and TOP, through gates of their own that open with TOP's switch. The charge
* that the divider's ends and rails dump as they open then stays on the divider side, and the two gates inject
* alike into VCM and TOP, whose capacitances are matched.
XMisolate_n divider TOP_SAMPLE VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMisolate_p divider top_sample_bar VCM divider sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMisolate_top_n divider TOP_SAMPLE TOP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMisolate_top_p divider top_sample_bar TOP divider sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* preset divider: about 2 kOhm for the 50 ns preset, which takes the array's whole swing
* It opens 400 ns before the sampling instant, so what it dumps on VCM is tracked out.
XMboost_p boost_top boost_bar boost_reference VREF sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRboost_top boost_top VCM VSS rppd w=2u l=23.5u
XRboost_bottom VCM boost_bottom VSS rppd w=2u l=37.5u
XMboost_n boost_bottom BOOST boost_ground VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reservoir: equal to the array so comparator kickback stays common mode
XCreservoir VCM VSS cap_cmim w=38u l=38u

* wire estimate
Cvcm_wire VCM VSS 30f

.ends vcm_ref
