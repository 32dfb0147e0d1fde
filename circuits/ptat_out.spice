* PTAT output legs: VPTAT on R2 and VBE of Q3
.subckt ptat_out VDD VSS GP VPTAT VBE

* VPTAT leg, four mirror units (8 uA)
XM1 VPTAT GP VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2 VPTAT GP VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM3 VPTAT GP VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM4 VPTAT GP VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* R2, seven units of R1 (60 kOhm)
* 7/3 of R1 with four units of current gives VPTAT = 9.33 UT ln 8, about 0.52 V at 27 degC
XR2a VPTAT R2A VSS rppd w=0.5u l=16.6u b=0
XR2b R2A R2B VSS rppd w=0.5u l=16.6u b=0
XR2c R2B R2C VSS rppd w=0.5u l=16.6u b=0
XR2d R2C R2D VSS rppd w=0.5u l=16.6u b=0
XR2e R2D R2E VSS rppd w=0.5u l=16.6u b=0
XR2f R2E R2F VSS rppd w=0.5u l=16.6u b=0
XR2g R2F VSS VSS rppd w=0.5u l=16.6u b=0

* VBE leg, two mirror units (4 uA), Q3 without self-heating as in the core
XM5 VBE GP VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM6 VBE GP VDD VDD sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XQ3 VBE VBE VSS VSS npn13G2 selft=0
.ends ptat_out
