* PTAT core start-up
.subckt startup GP VR1 BIAS VDD VSS

* current comparator: fixed pull-up against a copy of the amplifier bias
* stacked 0.15u/20u pull-up: 0.07 to 0.26 uA over the corners, the only current once the core runs
XMP1A UP VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP1B KICK VSS UP VDD sg13_lv_pmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* half the bias diode: lets go between about a tenth and a half of the final current
XMN1 KICK BIAS VSS VSS sg13_lv_nmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pull the mirror line low
* Keep this device weak. A strong pull-down drives the core far above its final current before
* KICK falls, and the amplifier then overshoots low enough to restart the kick (a relaxation loop).
XMN2 GP KICK VSS VSS sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Hold the amplifier's positive input low during the kick. The amplifier then keeps its output
* stage off instead of fighting the pull-down through the Miller capacitor.
XMN3 VR1 KICK VSS VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends startup
