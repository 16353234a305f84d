* header switch: on resistance at 50 mV across the switch and off current with the full supply across it

* header on: SLP low, VDDV 50 mV below VPWR
xpon pon_slp pon_vddv 0 0 pon_vpb pon_vpwr whips__zswp_4
vpon_slp pon_slp 0 0
vpon_vddv pon_vddv 0 {vdd - 0.05}
vpon_vpb pon_vpb 0 {vdd}
vpon_vpwr pon_vpwr 0 {vdd}

* header off: SLP high, VDDV at ground
xpoff poff_slp poff_vddv 0 0 poff_vpb poff_vpwr whips__zswp_4
vpoff_slp poff_slp 0 {vdd}
vpoff_vddv poff_vddv 0 0
vpoff_vpb poff_vpb 0 {vdd}
vpoff_vpwr poff_vpwr 0 {vdd}

.control
set num_threads=1
op
let zswp_4_ron = 0.05 / i(vpon_vddv)
let zswp_4_off = i(vpoff_vddv) * 1e12
echo zswp_4_ron_ohm = $&zswp_4_ron
echo zswp_4_off_pa = $&zswp_4_off
.endc
.end
