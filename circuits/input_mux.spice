* input_mux: VPTAT or VBE onto VIN
.subckt input_mux VPTAT VBE SEL VIN VDD VSS

* select drivers
* SPICE node names ignore case, so no inner net may be called sel.
Xsel_bar sel_bar SEL VDD VSS sg13g2_inv_1
Xsel_buf sel_buffered sel_bar VDD VSS sg13g2_inv_1

* gates: 5/10 um keeps 1.7 kOhm at 0.39 V and 0.6 kOhm at 0.79 V, slow and cold
* fingers of 4 um or less, since the kit's model passes too little current on wide single fingers
XMptat_n VPTAT sel_buffered VIN VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
XMptat_p VPTAT sel_bar VIN VDD sg13_lv_pmos w=10u l=0.13u ng=3 ad=2.267p as=2.267p pd=14.69u ps=14.69u
XMvbe_n VBE sel_bar VIN VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
XMvbe_p VBE sel_buffered VIN VDD sg13_lv_pmos w=10u l=0.13u ng=3 ad=2.267p as=2.267p pd=14.69u ps=14.69u

.ends input_mux
