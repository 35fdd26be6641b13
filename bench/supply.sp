supply bench: current of the reference and pgcomp at a held output

* CASE
* The output rises to level in 10 us through 1 kohm with 5 pF and is held
* there. The figure is the mean current from the source over the last 20 us
* of the run, so stop must leave the slowest corner settled.
.param level = 1.0
.param stop = 300u
.csparam stop = {stop}

* STIMULUS
vsupply source 0 pwl(0 0 10u {level})
rsupply source sense 1k
vsense sense vout 0
cout vout 0 5p

* DEVICES
xreference vout vref biasn ready 0 noroom reference
xpgcomp vout vref biasn ready pg 0 noroom pgcomp

* PAD AND RECEIVER
cpad pg 0 1p
creceiver pg 0 5p

* Every source starts at 0 V, so the run starts from zero (uic) and skips
* the operating point, whose Newton steps can take a res_xhigh_po body to
* an overflow that ngspice reports as an error.
.control
set num_threads=1
save vout pg vsense#branch
tran 10n $&stop 0 1u uic
write supply.raw v(vout) v(pg) i(vsense)
.endc
.end
