* flop bench: clock-to-Q, forced states in sleep and 1 ms holds with CLK stopped
* written by `python3 -m whips.flop deck`

vdd vdd 0 {vdd}
vclk_share clk_share 0 pwl(0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0)
eclk clk 0 clk_share 0 {vdd}
vd_share d_share 0 pwl(0n 0 1.5n 0 1.58333n 1 3.5n 1 3.58333n 0 5.5n 0 5.58333n 1 7.5n 1 7.58333n 0)
ed d 0 d_share 0 {vdd}
vslp_share slp_share 0 pwl(0n 1 0.3n 1 0.383333n 0)
eslp slp 0 slp_share 0 {vdd}
vvddv_share vddv_share 0 pwl(0n 0.95)
evddv vddv 0 vddv_share 0 {vdd}
vvssv_share vssv_share 0 pwl(0n 0.05)
evssv vssv 0 vssv_share 0 {vdd}

xtspcpf_1 clk d slp tspcpf_1_q vddv 0 0 vdd vdd vssv whips__tspcpf_1
ctspcpf_1 tspcpf_1_q 0 5f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* clkq
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 1.5n 0 1.58333n 1 3.5n 1 3.58333n 0 5.5n 0 5.58333n 1 7.5n 1 7.58333n 0 ]
alter @vslp_share[pwl] = [ 0n 1 0.3n 1 0.383333n 0 ]
alter @vvddv_share[pwl] = [ 0n 0.95 ]
alter @vvssv_share[pwl] = [ 0n 0.05 ]
tran 5p 11n
wrdata flop_clkq.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 1
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 3.5n 0 3.58333n 1 5.5n 1 5.58333n 0 7.5n 0 7.58333n 1 15.5n 1 15.5833n 0 19.5n 0 19.5833n 1 21.5n 1 21.5833n 0 23.5n 0 23.5833n 1 27.5n 1 27.5833n 0 29.5n 0 29.5833n 1 33.5n 1 33.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_1.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 2
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 5.5n 0 5.58333n 1 7.5n 1 7.58333n 0 9.5n 0 9.58333n 1 13.5n 1 13.5833n 0 19.5n 0 19.5833n 1 29.5n 1 29.5833n 0 33.5n 0 33.5833n 1 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_2.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 3
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 3.5n 0 3.58333n 1 7.5n 1 7.58333n 0 11.5n 0 11.5833n 1 15.5n 1 15.5833n 0 19.5n 0 19.5833n 1 25.5n 1 25.5833n 0 31.5n 0 31.5833n 1 33.5n 1 33.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_3.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 4
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 1.5n 0 1.58333n 1 3.5n 1 3.58333n 0 5.5n 0 5.58333n 1 9.5n 1 9.58333n 0 17.5n 0 17.5833n 1 21.5n 1 21.5833n 0 25.5n 0 25.5833n 1 29.5n 1 29.5833n 0 33.5n 0 33.5833n 1 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_4.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 5
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 1 3.5n 1 3.58333n 0 5.5n 0 5.58333n 1 7.5n 1 7.58333n 0 15.5n 0 15.5833n 1 19.5n 1 19.5833n 0 21.5n 0 21.5833n 1 23.5n 1 23.5833n 0 31.5n 0 31.5833n 1 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_5.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 6
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 1.5n 0 1.58333n 1 5.5n 1 5.58333n 0 11.5n 0 11.5833n 1 17.5n 1 17.5833n 0 19.5n 0 19.5833n 1 23.5n 1 23.5833n 0 25.5n 0 25.5833n 1 27.5n 1 27.5833n 0 31.5n 0 31.5833n 1 33.5n 1 33.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_6.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 7
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 1 1.5n 1 1.58333n 0 3.5n 0 3.58333n 1 5.5n 1 5.58333n 0 11.5n 0 11.5833n 1 13.5n 1 13.5833n 0 21.5n 0 21.5833n 1 25.5n 1 25.5833n 0 31.5n 0 31.5833n 1 33.5n 1 33.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_7.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 8
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 1.5n 0 1.58333n 1 5.5n 1 5.58333n 0 19.5n 0 19.5833n 1 21.5n 1 21.5833n 0 23.5n 0 23.5833n 1 33.5n 1 33.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_8.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 9
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 1 5.5n 1 5.58333n 0 11.5n 0 11.5833n 1 15.5n 1 15.5833n 0 17.5n 0 17.5833n 1 19.5n 1 19.5833n 0 21.5n 0 21.5833n 1 23.5n 1 23.5833n 0 25.5n 0 25.5833n 1 29.5n 1 29.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_9.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 10
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 1.5n 0 1.58333n 1 5.5n 1 5.58333n 0 9.5n 0 9.58333n 1 15.5n 1 15.5833n 0 19.5n 0 19.5833n 1 23.5n 1 23.5833n 0 27.5n 0 27.5833n 1 29.5n 1 29.5833n 0 31.5n 0 31.5833n 1 33.5n 1 33.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_10.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 11
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 1 5.5n 1 5.58333n 0 9.5n 0 9.58333n 1 11.5n 1 11.5833n 0 15.5n 0 15.5833n 1 19.5n 1 19.5833n 0 25.5n 0 25.5833n 1 29.5n 1 29.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_11.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 12
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 1 5.5n 1 5.58333n 0 7.5n 0 7.58333n 1 9.5n 1 9.58333n 0 11.5n 0 11.5833n 1 19.5n 1 19.5833n 0 25.5n 0 25.5833n 1 29.5n 1 29.5833n 0 31.5n 0 31.5833n 1 33.5n 1 33.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_12.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 13
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 1 3.5n 1 3.58333n 0 19.5n 0 19.5833n 1 21.5n 1 21.5833n 0 23.5n 0 23.5833n 1 25.5n 1 25.5833n 0 29.5n 0 29.5833n 1 31.5n 1 31.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_13.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 14
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 3.5n 0 3.58333n 1 9.5n 1 9.58333n 0 11.5n 0 11.5833n 1 21.5n 1 21.5833n 0 23.5n 0 23.5833n 1 25.5n 1 25.5833n 0 27.5n 0 27.5833n 1 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_14.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 15
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 15.5n 0 15.5833n 1 17.5n 1 17.5833n 0 21.5n 0 21.5833n 1 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_15.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 16
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 1 9.5n 1 9.58333n 0 11.5n 0 11.5833n 1 13.5n 1 13.5833n 0 15.5n 0 15.5833n 1 19.5n 1 19.5833n 0 25.5n 0 25.5833n 1 31.5n 1 31.5833n 0 33.5n 0 33.5833n 1 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_16.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 17
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 1 7.5n 1 7.58333n 0 9.5n 0 9.58333n 1 11.5n 1 11.5833n 0 17.5n 0 17.5833n 1 27.5n 1 27.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_17.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 18
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 3.5n 0 3.58333n 1 7.5n 1 7.58333n 0 11.5n 0 11.5833n 1 15.5n 1 15.5833n 0 17.5n 0 17.5833n 1 25.5n 1 25.5833n 0 27.5n 0 27.5833n 1 29.5n 1 29.5833n 0 31.5n 0 31.5833n 1 33.5n 1 33.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_18.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 19
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 5.5n 0 5.58333n 1 11.5n 1 11.5833n 0 13.5n 0 13.5833n 1 15.5n 1 15.5833n 0 17.5n 0 17.5833n 1 25.5n 1 25.5833n 0 27.5n 0 27.5833n 1 31.5n 1 31.5833n 0 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_19.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* forced 20
alter @vclk_share[pwl] = [ 0n 0 1n 0 1.08333n 1 2n 1 2.08333n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 5n 0 5.08333n 1 6n 1 6.08333n 0 7n 0 7.08333n 1 8n 1 8.08333n 0 9n 0 9.08333n 1 10n 1 10.0833n 0 11n 0 11.0833n 1 12n 1 12.0833n 0 ]
alter @vd_share[pwl] = [ 0n 0 1.5n 0 1.58333n 1 3.5n 1 3.58333n 0 5.5n 0 5.58333n 1 7.5n 1 7.58333n 0 11.5n 0 11.5833n 1 15.5n 1 15.5833n 0 21.5n 0 21.5833n 1 29.5n 1 29.5833n 0 33.5n 0 33.5833n 1 ]
alter @vslp_share[pwl] = [ 0n 0 12.5n 0 12.5833n 1 ]
alter @vvddv_share[pwl] = [ 0n 0.95 20.5n 0.95 22.5n 0 ]
alter @vvssv_share[pwl] = [ 0n 0.05 20.5n 0.05 22.5n 1 ]
tran 10p 36.5n
wrdata flop_forced_20.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* stopped low0
alter @vclk_share[pwl] = [ 0n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 ]
alter @vd_share[pwl] = [ 0n 0 3.5n 0 3.58333n 1 ]
alter @vslp_share[pwl] = [ 0n 1 0.3n 1 0.383333n 0 ]
alter @vvddv_share[pwl] = [ 0n 0.95 ]
alter @vvssv_share[pwl] = [ 0n 0.05 ]
tran 1p 1.000006m 0 10u
wrdata flop_stopped_low0.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* stopped high0
alter @vclk_share[pwl] = [ 0n 0 3n 0 3.08333n 1 ]
alter @vd_share[pwl] = [ 0n 0 3.5n 0 3.58333n 1 ]
alter @vslp_share[pwl] = [ 0n 1 0.3n 1 0.383333n 0 ]
alter @vvddv_share[pwl] = [ 0n 0.95 ]
alter @vvssv_share[pwl] = [ 0n 0.05 ]
tran 1p 1.000006m 0 10u
wrdata flop_stopped_high0.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* stopped low1
alter @vclk_share[pwl] = [ 0n 0 3n 0 3.08333n 1 4n 1 4.08333n 0 ]
alter @vd_share[pwl] = [ 0n 1 3.5n 1 3.58333n 0 ]
alter @vslp_share[pwl] = [ 0n 1 0.3n 1 0.383333n 0 ]
alter @vvddv_share[pwl] = [ 0n 0.95 ]
alter @vvssv_share[pwl] = [ 0n 0.05 ]
tran 1p 1.000006m 0 10u
wrdata flop_stopped_low1.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
* stopped high1
alter @vclk_share[pwl] = [ 0n 0 3n 0 3.08333n 1 ]
alter @vd_share[pwl] = [ 0n 1 3.5n 1 3.58333n 0 ]
alter @vslp_share[pwl] = [ 0n 1 0.3n 1 0.383333n 0 ]
alter @vvddv_share[pwl] = [ 0n 0.95 ]
alter @vvssv_share[pwl] = [ 0n 0.05 ]
tran 1p 1.000006m 0 10u
wrdata flop_stopped_high1.txt v(clk) v(slp) v(tspcpf_1_q) v(xtspcpf_1.qb) v(xtspcpf_1.x) v(xtspcpf_1.y)
.endc
.end
