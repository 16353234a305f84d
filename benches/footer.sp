* footer switch: on resistance at 50 mV across the switch and off current with the full supply across it

* footer on: SLP_B high, VSSV 50 mV above VGND
xnon non_slpb 0 0 non_vpb non_vpwr non_vssv whips__zswn_4
vnon_slpb non_slpb 0 {vdd}
vnon_vpb non_vpb 0 {vdd}
vnon_vpwr non_vpwr 0 {vdd}
vnon_vssv non_vssv 0 0.05

* footer off: SLP_B low, VSSV at the supply
xnoff noff_slpb 0 0 noff_vpb noff_vpwr noff_vssv whips__zswn_4
vnoff_slpb noff_slpb 0 0
vnoff_vpb noff_vpb 0 {vdd}
vnoff_vpwr noff_vpwr 0 {vdd}
vnoff_vssv noff_vssv 0 {vdd}

.control
set num_threads=1
op
let zswn_4_ron = 0.05 / (-i(vnon_vssv))
let zswn_4_off = -i(vnoff_vssv) * 1e12
echo zswn_4_ron_ohm = $&zswn_4_ron
echo zswn_4_off_pa = $&zswn_4_off
.endc
.end
