* PTAT output legs: VPTAT on R2 and VBE of Q3
.subckt ptat_out VDD VSS GP VPTAT VBE

* gate filter
* 190 kOhm into the fourteen gates below (about 9 pF), a corner near 90 kHz, so the noise of the amplifier and the
* core stays out of VPTAT above it. rppd rather than rhigh, which loses a third of its value at ff and 125 degC.
* The gates leak up to 6 nA at ff and 125 degC, about 1 mV across it, a gain error that the trim takes out.
XRF GP GPF VSS rppd w=0.5u l=365u b=0

* VPTAT leg, twelve mirror units (24 uA)
* Three times the first cut's current into a third of its resistance, so VPTAT settles behind the array's kick at
* the start of tracking within the 400 ns window (R2 C about 50 ns with 2.2 pF).
XM1 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM3 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM4 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM5 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM6 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM7 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM8 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM9 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM10 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM11 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM12 VPTAT GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* R2, three strings of seven units of R1 in parallel (20 kOhm)
XR2a1 VPTAT R2a1 VSS rppd w=0.5u l=16.6u b=0
XR2a2 R2a1 R2a2 VSS rppd w=0.5u l=16.6u b=0
XR2a3 R2a2 R2a3 VSS rppd w=0.5u l=16.6u b=0
XR2a4 R2a3 R2a4 VSS rppd w=0.5u l=16.6u b=0
XR2a5 R2a4 R2a5 VSS rppd w=0.5u l=16.6u b=0
XR2a6 R2a5 R2a6 VSS rppd w=0.5u l=16.6u b=0
XR2a7 R2a6 VSS VSS rppd w=0.5u l=16.6u b=0
XR2b1 VPTAT R2b1 VSS rppd w=0.5u l=16.6u b=0
XR2b2 R2b1 R2b2 VSS rppd w=0.5u l=16.6u b=0
XR2b3 R2b2 R2b3 VSS rppd w=0.5u l=16.6u b=0
XR2b4 R2b3 R2b4 VSS rppd w=0.5u l=16.6u b=0
XR2b5 R2b4 R2b5 VSS rppd w=0.5u l=16.6u b=0
XR2b6 R2b5 R2b6 VSS rppd w=0.5u l=16.6u b=0
XR2b7 R2b6 VSS VSS rppd w=0.5u l=16.6u b=0
XR2c1 VPTAT R2c1 VSS rppd w=0.5u l=16.6u b=0
XR2c2 R2c1 R2c2 VSS rppd w=0.5u l=16.6u b=0
XR2c3 R2c2 R2c3 VSS rppd w=0.5u l=16.6u b=0
XR2c4 R2c3 R2c4 VSS rppd w=0.5u l=16.6u b=0
XR2c5 R2c4 R2c5 VSS rppd w=0.5u l=16.6u b=0
XR2c6 R2c5 R2c6 VSS rppd w=0.5u l=16.6u b=0
XR2c7 R2c6 VSS VSS rppd w=0.5u l=16.6u b=0

* VBE leg, two mirror units (4 uA), Q3 without self-heating as in the core
XM13 VBE GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM14 VBE GPF VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XQ3 VBE VBE VSS VSS npn13G2 selft=0
.ends ptat_out
