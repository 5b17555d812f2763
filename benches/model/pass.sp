* Nepreg model block: pass device current against gate voltage at each supply
.include header.spice
.include cells.spice

Vsupply vin 0 dc 3.3
Vgate gate 0 dc 2.3
Vout out 0 dc 1.8

* pbias at vss sets the current limit's threshold far above the sweep, so the limit stays off
* as it does in regulation
Xpass vin gate out 0 0 nepreg_pass

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* sweep the gate over weak and strong inversion at the nominal output and 10 mV above it
foreach supply 2.7 3.3 3.6
  alter vsupply dc=$supply
  let gate_start = $supply - 1.6
  let gate_stop = $supply - 0.3
  alter vout dc=1.8
  dc vgate $&gate_start $&gate_stop 0.002
  wrdata pass_{$supply}_low.dat i(vout)
  alter vout dc=1.81
  dc vgate $&gate_start $&gate_stop 0.002
  wrdata pass_{$supply}_high.dat i(vout)
end
.endc
.end
