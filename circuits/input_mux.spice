* input_mux: VPTAT or VBE onto VIN
.subckt input_mux VPTAT VBE SEL VIN VDD VSS

* select drivers
* SPICE node names ignore case, so no inner net may be called sel.
Xsel_bar sel_bar SEL VDD VSS sg13g2_inv_1
Xsel_buf sel_buffered sel_bar VDD VSS sg13g2_inv_1

* gates: 5/10 um keeps 1.7 kOhm at 0.39 V and 0.6 kOhm at 0.79 V, slow and cold
XMptat_n VPTAT sel_buffered VIN VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMptat_p VPTAT sel_bar VIN VDD sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMvbe_n VBE sel_bar VIN VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMvbe_p VBE sel_buffered VIN VDD sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends input_mux
