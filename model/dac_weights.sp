saftemp array bit weights on one mismatch sample

* A threshold of the search is VREF times the sum of its bits' capacitance over the whole sampled capacitance, and
* the parasitics on TOP cancel from that ratio. So each bit's share is its small-signal transfer from VREF to TOP over
* the transfer from VIN to TOP with every bottom plate on VIN, both at one operating point of the array.
.csparam vdd_cs = {vdd}

* supplies and reference through their source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vreference vref_source 0 dc {vref} ac 0
Rreference vref_source vref 10
Vinput vin_source 0 dc {vref/2} ac 0
Rinput vin_source vin 1k
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 2k

* controls, set for each measure below
Vtrack track 0 0
Vtop_sample top_sample 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vd8 d8 0 0
Vd9 d9 0 0

* array with the comparator on TOP, its clock low as between decisions
Xdac vin vref top vcm track top_sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd 0 cdac
Vclock clock 0 0
Vmode mode 0 0
Xcmp top vcm clock mode outp outn vdd 0 comparator

* The top plate floats while the switches are open, so 1 GOhm to VCM sets its operating point. At 1 MHz that is
* 10^4 times the array's reactance.
Rtop top vcm 1G

.param vcm = 0.6
* The 100 GOhm shunt on every node gives the inner nets of the switches' NOR stacks, which float with these static
* inputs, a DC path. Without a shunt the operating point failed at slow_hot with KLU and at slow_cold with Sparse.
* With the plate rails in the array, KLU went to NaN at fast_hot. 1 TOhm fell to ngspice's transient op on one
* mismatch sample at fast_hot and one at slow_hot, and 100 GOhm moves no bit weight by more than 0.01 LSB.
.options method=gear reltol=1e-4 rshunt=1e11

.control
let vdd = vdd_cs
let transfers = vector(10)
let sampled = vector(1)
let good = 1

* every bottom plate on VIN
alter @vtrack[dc] = $&vdd
alter @vinput[acmag] = 1
ac lin 1 1meg 1meg
let sampled[0] = real(v(top))
setplot const
alter @vtrack[dc] = 0
alter @vinput[acmag] = 0

* one bit on VREF at a time
alter @vreference[acmag] = 1
let k = 0
foreach source vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 vd8 vd9
  alter @$source[dc] = $&vdd
  ac lin 1 1meg 1meg
  let transfers[k] = real(v(top))
  setplot const
  alter @$source[dc] = 0
  let k = k + 1
end

if (sampled lt 0.5) or (sampled gt 1)
  echo "the sampled transfer $&sampled is not the array's"
  let good = 0
end
let weights = 1024*transfers/sampled
let dummy = 1024 - length(weights)*mean(weights)
let attenuation = sampled
echo "dummy_lsb = $&dummy"
if good = 1
  echo "attenuation = $&attenuation"
end
let k = 0
while k < 10
  let weight = weights[k]
  if good = 1
    echo "weight_$&k = $&weight"
  end
  let k = k + 1
end
.endc
.end
