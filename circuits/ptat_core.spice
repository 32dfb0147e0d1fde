* PTAT core: Q1 and eight Q2 under a PMOS mirror, R1 in the Q2 branch
.subckt ptat_core GP VQ1 VR1 BIAS VDD VSS

* mirror legs, 2 uA each
* 8u/8u unit: long L holds the output-leg ratio over supply, W/L 1 keeps 0.29 V of VSD enough at slow_cold
XM1 VQ1 GP VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2 VR1 GP VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* amplifier bias, half a unit (1 uA)
XM3 BIAS GP VDD VDD sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Q1 branch
* selft=0 on every npn13G2: at a few uA the self-heating is below 0.05 K, and the thermal node
* stalls the operating point at slow_hot
XQ1 VQ1 VQ1 VSS VSS npn13G2 selft=0

* Q2 branch
* R1 is three 8.57 kOhm units, the unit of R2, so VPTAT depends on their ratio only
XR1a VR1 R1M VSS rppd w=0.5u l=16.6u b=0
XR1b R1M R1N VSS rppd w=0.5u l=16.6u b=0
XR1c R1N VQ2 VSS rppd w=0.5u l=16.6u b=0
XQ2a VQ2 VQ2 VSS VSS npn13G2 selft=0
XQ2b VQ2 VQ2 VSS VSS npn13G2 selft=0
XQ2c VQ2 VQ2 VSS VSS npn13G2 selft=0
XQ2d VQ2 VQ2 VSS VSS npn13G2 selft=0
XQ2e VQ2 VQ2 VSS VSS npn13G2 selft=0
XQ2f VQ2 VQ2 VSS VSS npn13G2 selft=0
XQ2g VQ2 VQ2 VSS VSS npn13G2 selft=0
XQ2h VQ2 VQ2 VSS VSS npn13G2 selft=0

* wire estimates: mirror line across the front end, short amplifier inputs
CWGP GP VSS 50f
CWQ1 VQ1 VSS 20f
CWR1 VR1 VSS 20f
.ends ptat_core
