* pulse bench: pgen_1 driving four latches, EN moved in both CLK phases, least writing P width
* written by `python3 -m whips.pulse deck`

vdd vdd 0 {vdd}
vclk_share clk_share 0 pwl(0n 0 0.958333n 0 1.04167n 1 1.95833n 1 2.04167n 0 2.95833n 0 3.04167n 1 3.95833n 1 4.04167n 0 4.95833n 0 5.04167n 1 5.95833n 1 6.04167n 0 6.95833n 0 7.04167n 1 7.95833n 1 8.04167n 0 8.95833n 0 9.04167n 1 9.95833n 1 10.0417n 0 10.9583n 0 11.0417n 1 11.9583n 1 12.0417n 0)
eclk clk 0 clk_share 0 {vdd}
ven_share en_share 0 pwl(0n 1)
een en 0 en_share 0 {vdd}
vd_share d_share 0 pwl(0n 1 2.15833n 1 2.24167n 0 4.15833n 0 4.24167n 1 6.15833n 1 6.24167n 0 8.15833n 0 8.24167n 1 10.1583n 1 10.2417n 0)
ed d 0 d_share 0 {vdd}
vdb_share db_share 0 pwl(0n 0 2.15833n 0 2.24167n 1 4.15833n 1 4.24167n 0 6.15833n 0 6.24167n 1 8.15833n 1 8.24167n 0 10.1583n 0 10.2417n 1)
edb db 0 db_share 0 {vdd}
vpi_share pi_share 0 pwl(0n 0)
epi pi 0 pi_share 0 {vdd}
vdi_share di_share 0 pwl(0n 0)
edi di 0 di_share 0 {vdd}

xplat_1_pgen clk en p_plat_1 0 0 vdd vdd whips__pgen_1
cplat_1_wire p_plat_1 0 5f
xplat_1_0 d p_plat_1 plat_1_q0 0 0 vdd vdd whips__plat_1
cplat_1_0 plat_1_q0 0 5f
xplat_1_1 db p_plat_1 plat_1_q1 0 0 vdd vdd whips__plat_1
cplat_1_1 plat_1_q1 0 5f
xplat_1_2 d p_plat_1 plat_1_q2 0 0 vdd vdd whips__plat_1
cplat_1_2 plat_1_q2 0 5f
xplat_1_3 db p_plat_1 plat_1_q3 0 0 vdd vdd whips__plat_1
cplat_1_3 plat_1_q3 0 5f
xplat_1_lone di pi qi 0 0 vdd vdd whips__plat_1
cplat_1_lone qi 0 5f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let supply = 0
let half = 0
let high90 = 0
let low10 = 0
let refrise = 0
let reffall = 0
let x = 0
let step = 0
let hi = 0
let lo = 0
let ok = 0
let found = 0
let origin = 0
let pw = 0
let pr = 0
let ta = 0
let tb = 0
let p0a = 0
let p0b = 0
let p0c = 0
let p0d = 0
let p0h = 0
let p1a = 0
let p1b = 0
let p1c = 0
let p1d = 0
let p1h = 0
let origin = 128
* clkq
alter @vclk_share[pwl] = [ 0n 0 0.958333n 0 1.04167n 1 1.95833n 1 2.04167n 0 2.95833n 0 3.04167n 1 3.95833n 1 4.04167n 0 4.95833n 0 5.04167n 1 5.95833n 1 6.04167n 0 6.95833n 0 7.04167n 1 7.95833n 1 8.04167n 0 8.95833n 0 9.04167n 1 9.95833n 1 10.0417n 0 10.9583n 0 11.0417n 1 11.9583n 1 12.0417n 0 ]
alter @ven_share[pwl] = [ 0n 1 ]
alter @vd_share[pwl] = [ 0n 1 2.15833n 1 2.24167n 0 4.15833n 0 4.24167n 1 6.15833n 1 6.24167n 0 8.15833n 0 8.24167n 1 10.1583n 1 10.2417n 0 ]
alter @vdb_share[pwl] = [ 0n 0 2.15833n 0 2.24167n 1 4.15833n 1 4.24167n 0 6.15833n 0 6.24167n 1 8.15833n 1 8.24167n 0 10.1583n 0 10.2417n 1 ]
alter @vpi_share[pwl] = [ 0n 0 ]
alter @vdi_share[pwl] = [ 0n 0 ]
tran 20p 13n 0 20p
wrdata pulse_clkq.txt v(clk) v(en) v(p_plat_1) v(plat_1_q0) v(plat_1_q1) v(plat_1_q2) v(plat_1_q3)
destroy all
* enable
alter @vclk_share[pwl] = [ 0n 0 0.958333n 0 1.04167n 1 1.95833n 1 2.04167n 0 2.95833n 0 3.04167n 1 3.95833n 1 4.04167n 0 4.95833n 0 5.04167n 1 5.95833n 1 6.04167n 0 6.95833n 0 7.04167n 1 7.95833n 1 8.04167n 0 8.95833n 0 9.04167n 1 9.95833n 1 10.0417n 0 10.9583n 0 11.0417n 1 11.9583n 1 12.0417n 0 12.9583n 0 13.0417n 1 13.9583n 1 14.0417n 0 14.9583n 0 15.0417n 1 15.9583n 1 16.0417n 0 16.9583n 0 17.0417n 1 17.9583n 1 18.0417n 0 18.9583n 0 19.0417n 1 19.9583n 1 20.0417n 0 20.9583n 0 21.0417n 1 21.9583n 1 22.0417n 0 22.9583n 0 23.0417n 1 23.9583n 1 24.0417n 0 24.9583n 0 25.0417n 1 25.9583n 1 26.0417n 0 26.9583n 0 27.0417n 1 27.9583n 1 28.0417n 0 28.9583n 0 29.0417n 1 29.9583n 1 30.0417n 0 30.9583n 0 31.0417n 1 31.9583n 1 32.0417n 0 32.9583n 0 33.0417n 1 33.9583n 1 34.0417n 0 34.9583n 0 35.0417n 1 35.9583n 1 36.0417n 0 36.9583n 0 37.0417n 1 37.9583n 1 38.0417n 0 38.9583n 0 39.0417n 1 39.9583n 1 40.0417n 0 40.9583n 0 41.0417n 1 41.9583n 1 42.0417n 0 ]
alter @ven_share[pwl] = [ 0n 0 3.07833n 0 3.16167n 1 5.07833n 1 5.16167n 0 7.45833n 0 7.54167n 1 9.45833n 1 9.54167n 0 11.8583n 0 11.9417n 1 13.8583n 1 13.9417n 0 16.0583n 0 16.1417n 1 18.0583n 1 18.1417n 0 20.2483n 0 20.3317n 1 22.2483n 1 22.3317n 0 24.4383n 0 24.5217n 1 26.4383n 1 26.5217n 0 27.1583n 0 27.2417n 1 27.7583n 1 27.8417n 0 29.1583n 0 29.2417n 1 31.1583n 1 31.2417n 0 31.7583n 0 31.8417n 1 33.1583n 1 33.2417n 0 36.1583n 0 36.2417n 1 36.3583n 1 36.4417n 0 37.1583n 0 37.2417n 1 40.1583n 1 40.2417n 0 40.3583n 0 40.4417n 1 ]
alter @vd_share[pwl] = [ 0n 0 ]
alter @vdb_share[pwl] = [ 0n 1 ]
alter @vpi_share[pwl] = [ 0n 0 ]
alter @vdi_share[pwl] = [ 0n 0 ]
tran 20p 43n 0 20p
wrdata pulse_enable.txt v(clk) v(en) v(p_plat_1)
destroy all
* least writing P width of plat_1
alter @vdi_share[pwl] = [ 0 0 0.5n 0 0.583333n 1 2.5n 1 2.58333n 0 ]
alter @vclk_share[pwl] = [ 0 0 ]
alter @ven_share[pwl] = [ 0 0 ]
alter @vd_share[pwl] = [ 0 0 ]
alter @vdb_share[pwl] = [ 0 1 ]
let pw = 1000p
let pr = 0.0833333n
let p0a = 1n - pr / 2
let p0d = 1n + pw + pr / 2
if pw ge pr
  let p0b = 1n + pr / 2
  let p0c = 1n + pw - pr / 2
  let p0h = 1
else
  let p0b = 1n + pw / 2
  let p0c = p0b + 1f
  let p0h = 0.5 + pw / pr / 2
end
let p1a = 3n - pr / 2
let p1d = 3n + pw + pr / 2
if pw ge pr
  let p1b = 3n + pr / 2
  let p1c = 3n + pw - pr / 2
  let p1h = 1
else
  let p1b = 3n + pw / 2
  let p1c = p1b + 1f
  let p1h = 0.5 + pw / pr / 2
end
alter @vpi_share[pwl] = [ 0 0 0.0583333n 0 0.141667n 1 0.358333n 1 0.441667n 0 $&p0a 0 $&p0b $&p0h $&p0c $&p0h $&p0d 0 $&p1a 0 $&p1b $&p1h $&p1c $&p1h $&p1d 0 ]
echo "@p least_plat_1 0 0"
tran 10p 5n 0 10p
let supply = v(vdd)[0]
let half = supply / 2
let high90 = 0.9 * supply
let low10 = 0.1 * supply
meas tran wr trig v(pi) val=$&half rise=1 td=0.8n targ v(qi) val=$&half rise=1 td=0.8n
meas tran wf trig v(pi) val=$&half rise=1 td=2.8n targ v(qi) val=$&half fall=1 td=2.8n
let refrise = wr
let reffall = wf
echo "@m plat_1_wide_rise 0 0 $&refrise"
echo "@m plat_1_wide_fall 0 0 $&reffall"
destroy all
* search least_plat_1 0 0
let hi = 1e+09
let lo = -1e+09
if ((hi eq 1e+09) or (lo eq -1e+09))
  let hi = 1e+09
  let lo = -1e+09
  let x = origin
  let step = 64
  repeat 8
    let pw = x * 1e-12
    let pr = 0.0833333n
    let p0a = 1n - pr / 2
    let p0d = 1n + pw + pr / 2
    if pw ge pr
      let p0b = 1n + pr / 2
      let p0c = 1n + pw - pr / 2
      let p0h = 1
    else
      let p0b = 1n + pw / 2
      let p0c = p0b + 1f
      let p0h = 0.5 + pw / pr / 2
    end
    let p1a = 3n - pr / 2
    let p1d = 3n + pw + pr / 2
    if pw ge pr
      let p1b = 3n + pr / 2
      let p1c = 3n + pw - pr / 2
      let p1h = 1
    else
      let p1b = 3n + pw / 2
      let p1c = p1b + 1f
      let p1h = 0.5 + pw / pr / 2
    end
    alter @vpi_share[pwl] = [ 0 0 0.0583333n 0 0.141667n 1 0.358333n 1 0.441667n 0 $&p0a 0 $&p0b $&p0h $&p0c $&p0h $&p0d 0 $&p1a 0 $&p1b $&p1h $&p1c $&p1h $&p1d 0 ]
    tran 10p 5n 0 10p
    let ok = 1
    let ta = 1n + 1.1 * refrise
    meas tran qa find v(qi) at=$&ta
    meas tran qe find v(qi) at=2.9n
    let tb = 3n + 1.1 * reffall
    meas tran qb find v(qi) at=$&tb
    meas tran qf find v(qi) at=4.9n
    let ok = ok * (qa ge half) * (qe ge high90) * (qb le half) * (qf le low10)
    destroy all
    echo "@t least_plat_1 0 0 $&x $&ok"
    if ok
      if x lt hi
        let hi = x
      end
      let x = x - step
    else
      if x gt lo
        let lo = x
      end
      let x = x + step
    end
    let step = step / 2
  end
end
if ((hi eq 1e+09) or (lo eq -1e+09))
  let hi = 1e+09
  let lo = -1e+09
  let x = origin
  let step = 512
  repeat 11
    let pw = x * 1e-12
    let pr = 0.0833333n
    let p0a = 1n - pr / 2
    let p0d = 1n + pw + pr / 2
    if pw ge pr
      let p0b = 1n + pr / 2
      let p0c = 1n + pw - pr / 2
      let p0h = 1
    else
      let p0b = 1n + pw / 2
      let p0c = p0b + 1f
      let p0h = 0.5 + pw / pr / 2
    end
    let p1a = 3n - pr / 2
    let p1d = 3n + pw + pr / 2
    if pw ge pr
      let p1b = 3n + pr / 2
      let p1c = 3n + pw - pr / 2
      let p1h = 1
    else
      let p1b = 3n + pw / 2
      let p1c = p1b + 1f
      let p1h = 0.5 + pw / pr / 2
    end
    alter @vpi_share[pwl] = [ 0 0 0.0583333n 0 0.141667n 1 0.358333n 1 0.441667n 0 $&p0a 0 $&p0b $&p0h $&p0c $&p0h $&p0d 0 $&p1a 0 $&p1b $&p1h $&p1c $&p1h $&p1d 0 ]
    tran 10p 5n 0 10p
    let ok = 1
    let ta = 1n + 1.1 * refrise
    meas tran qa find v(qi) at=$&ta
    meas tran qe find v(qi) at=2.9n
    let tb = 3n + 1.1 * reffall
    meas tran qb find v(qi) at=$&tb
    meas tran qf find v(qi) at=4.9n
    let ok = ok * (qa ge half) * (qe ge high90) * (qb le half) * (qf le low10)
    destroy all
    echo "@t least_plat_1 0 0 $&x $&ok"
    if ok
      if x lt hi
        let hi = x
      end
      let x = x - step
    else
      if x gt lo
        let lo = x
      end
      let x = x + step
    end
    let step = step / 2
  end
end
if ((hi eq 1e+09) or (lo eq -1e+09))
  echo "@e least_plat_1 0 0 the boundary lies outside every round of the search"
  quit
end
echo "@s least_plat_1 0 0 $&hi $&lo"
let found = hi
echo "@m plat_1_least 0 0 $&found"
.endc
.end
