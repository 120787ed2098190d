* tyrian-twopath voltages across every MOS device under 0 dBm for 50 ns, in each mode

.include ../circuit/tyrian_twopath.sp
.param vdd=1.2

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd}
Iref vdd iref dc 100u
Vband band 0 dc 0
Ven en 0 dc {vdd}
Vbyp byp 0 dc 0

* 0 DBM THROUGH 50 OHM
Vtone emf 0 sin(0 0.6325 2.44g)
Rs1 emf rfin 50
Rs2 rfout 0 50

Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath

* Overdriven, the truncation-error test holds the step near 1 to 2 ps, so the run costs about the
* same under a 2.5 ps cap as under 5 ps. A looser trtol than the other benches' 20 takes a third off it.
* Against a 1.25 ps cap the largest voltage rose by 4 mV at tt.
.options trtol=60

.control
* Only the terminal nodes of the MOS devices are saved. bench/largesignal.py lists them from this
* run's own netlist, since save all also keeps some 1700 nodes inside the device models. ngspice
* lower-cases a command in backquotes, so the project is put on the path from Python, not by
* PYTHONPATH.
set terminals = ( `python3 -c "import sys; sys.path[:0] = ['$ROOT']; from bench.largesignal import main; main()" terminals run.sp` )
save v(emf) v(band) v(byp) $terminals
set wr_vecnames
set wr_singlescale

* LOW-BAND MODE, 2.44 GHZ
tran 2.5p 50n 0 2.5p
wrdata survival_lb.txt v(emf) $terminals
let supply_volts = v(vdd)[0]

* HIGH-BAND MODE, 4.0 GHZ
* BAND changes by alter, since a reset would read the extracted netlist again
alter vband dc = $&supply_volts
alter @vtone[sin] = [ 0 0.6325 4g ]
tran 2.5p 50n 0 2.5p
meas tran band_level avg v(band) from=0 to=50n
meas tran supply_level avg v(vdd) from=0 to=50n
if band_level < supply_level / 2
  echo Error: BAND stayed low in the high-band run
end
wrdata survival_hb.txt v(emf) $terminals

* BYPASS, 2.44 GHZ
alter vbyp dc = $&supply_level
alter @vtone[sin] = [ 0 0.6325 2.44g ]
tran 2.5p 50n 0 2.5p
meas tran bypass_level avg v(byp) from=0 to=50n
meas tran supply_level_byp avg v(vdd) from=0 to=50n
if bypass_level < supply_level_byp / 2
  echo Error: BYP stayed low in the bypass run
end
wrdata survival_byp.txt v(emf) $terminals
.endc
.end
