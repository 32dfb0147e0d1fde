* saftemp SAR comparator: dual-mode StrongARM latch with NOR SR latch
.subckt comparator INP INN CLK LN OUTP OUTN VDD VSS

* input pair, 4/1 um a side for offset, in two fingers for a common-centroid layout
XINP1 P INP TAIL VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XINP2 P INP TAIL VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XINN1 Q INN TAIL VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XINN2 Q INN TAIL VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tail
* Low-noise mode runs on the weak device alone, which stretches the integration and lowers the noise.
* weak: about 40 uA at tt, so a low-noise integration lasts about 9 ns
XTW TAIL CLK VSS VSS sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* strong, fast mode only: integration of the parasitics in about 0.25 ns
XTF TAIL CLK TF VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTS TF LNB VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* mode inverter, minimum size
XLBN LNB LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLBP LNB LN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch, minimum length for a fast regeneration
XLNP XP XQ P VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLNQ XQ XP Q VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLPP XP XQ VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLPQ XQ XP VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset
* P and Q: recharge 340 fF from 0 V within about 6 ns when LN rises
XRP P CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRQ Q CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRXP XP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRXQ XQ CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* mode capacitors, 340 fF, top plate on P and Q
XCP P BP cap_cmim w=15u l=15u
XCQ Q BQ cap_cmim w=15u l=15u
* lower-plate switches, a few hundred Ohm, so the plate stays near VSS during integration
XSP BP LN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSQ BQ LN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* lower-plate precharge, on only while LN and CLK are both low
* A plate left at VSS by a low-noise decision would be pulled below VSS by the next fast one until the switch
* conducts, so the first fast decision would integrate on the full 340 fF. Weak, so that P overshoots VDD little
* when LN falls.
XPP1 MP LN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPP2 BP CLK MP VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPQ1 MQ LN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPQ2 BQ CLK MQ VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output inverters, strong PMOS so they trip early as XP or XQ falls
XIPN SP XP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIPP SP XP VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIQN SQ XQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIQP SQ XQ VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* NOR SR latch, SP sets OUTP and SQ resets it, sized as the kit's nor2_1
XNPA OUTP SQ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
XNPB OUTP OUTN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
XPPA NP SQ VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
XPPB OUTP OUTN NP VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
XNNA OUTN SP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
XNNB OUTN OUTP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
XPNA NN SP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
XPNB OUTN OUTP NN VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u

.ends comparator
