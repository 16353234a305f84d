* VDDV behind an off header: a sleep of 100 cycles of 4 ns against the settled sleep point
* 32 pfet_01v8_hvt of 1 um stand for the zinvl pull-ups whose sources sit on VDDV, off in sleep
* (gate at VDD, drain low), and 50 fF for the rail's wiring and junctions.

xhead slp vddv 0 0 vpb vpb whips__zswp_4
vslp slp 0 {vdd}
vvpb vpb 0 {vdd}
cvddv vddv 0 50f
xload 0 vpb vddv vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=32
.ic v(vddv)={vdd}

.control
set num_threads=1
op
let settled = v(vddv) / {vdd}
echo settled_frac = $&settled
tran 1n 400n
meas tran short_end find v(vddv) at=400n
let short = short_end / {vdd}
echo short_sleep_frac = $&short
.endc
.end
