* PTAT core amplifier: two-stage Miller, NMOS input pair
.subckt ptat_amp INN INP BIAS GP VDD VSS

* input pair
* 4u/16u: moderate inversion, VGS near 0.4 V at slow_cold, 64 um2 each for offset
XM1 D1 INN TAIL VSS sg13_lv_nmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2 X INP TAIL VSS sg13_lv_nmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* load
* 40u/2u in four fingers: weak inversion, VSG about 0.42 V at slow_cold, 80 um2 each for offset
XM3 D1 D1 VDD VDD sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XM4 X D1 VDD VDD sg13_lv_pmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* tail, 1.5 times the bias diode
XM5 TAIL BIAS VSS VSS sg13_lv_nmos w=3u l=8u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* second stage
* twice the load at twice its current, so X sits at the load's VSG and the stage adds no offset
XM6 GP X VDD VDD sg13_lv_pmos w=80u l=2u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
XM7 GP BIAS VSS VSS sg13_lv_nmos w=3u l=8u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* Miller compensation
* 2.6 pF with about 170 kOhm in series: GP carries 16.5 mirror units, and the zero sits near its pole
XRZ X CZ VSS rppd w=0.5u l=320u b=0
XCC CZ GP cap_cmim w=42u l=42u

* bias diode, fed 1 uA from the core
XMB BIAS BIAS VSS VSS sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends ptat_amp
