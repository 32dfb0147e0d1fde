* PTAT core amplifier: two-stage Miller, NMOS input pair
.subckt ptat_amp INN INP BIAS GP VDD VSS

* input pair
* 16u/4u in four fingers: weak inversion, twice the load's gm, so the load adds under half the pair's noise
XM1 D1 INN TAIL VSS sg13_lv_nmos w=16u l=4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XM2 X INP TAIL VSS sg13_lv_nmos w=16u l=4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* load
* 8u/8u: moderate inversion, VSG 0.52 V at slow_cold, which leaves 105 mV across the pair
XM3 D1 D1 VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM4 X D1 VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* tail, 1.5 times the bias diode
XM5 TAIL BIAS VSS VSS sg13_lv_nmos w=3u l=8u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* second stage
* two load units at twice its current, so X sits at the load's VSG and the stage adds no offset
XM6a GP X VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM6b GP X VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM7 GP BIAS VSS VSS sg13_lv_nmos w=3u l=8u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* Miller compensation
* 5.2 pF with about 170 kOhm in series, zero near 250 kHz
XRZ X CZ VSS rppd w=0.5u l=320u b=0
XCC CZ GP cap_cmim w=59u l=59u

* GP load
* The output legs' gates sit behind the gate filter of ptat_out, whose resistor alone would load GP above the
* filter's corner and hold the loop gain near 0 dB up to 2 MHz. 5 pF to VDD keeps GP capacitive there.
XCGP GP VDD cap_cmim w=58u l=58u

* bias diode, fed 1 uA from the core
XMB BIAS BIAS VSS VSS sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends ptat_amp
