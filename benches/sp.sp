S-parameters of pearl-ladder
.include circuits/gate_line.sp
.include circuits/drain_line.sp
.include circuits/da_core.sp
.include circuits/pearl_ladder.sp

* supply and the bench's bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 0.5m

* 50 ohm ports
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

Xdut p1 p2 ibias vdd 0 pearl_ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* operating point of each M1
op
let k = 1
while k <= 4
  let vds = @n.xdut.xcore.x{$&k}.xm1.nsg13_lv_nmos[vds]
  let vdsat = @n.xdut.xcore.x{$&k}.xm1.nsg13_lv_nmos[vdss]
  let margin = vds - vdsat
  echo "vds_margin_m1_cell$&k = $&margin"
  let k = k + 1
end

sp lin 400 0.1e9 40e9
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
