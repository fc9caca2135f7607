* r5 on-resistance of a mux gate in series with the T2 gate at ss, 1.62 V, -40 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.include ../cells/tayro_write_mux.sp
.include ../cells/tayro_recycler.sp

* supplies and controls
vdd vdd 0 1.62
vddbw vddbw 0 1.62
vddbr vddbr 0 1.62
vdq dq 0 0
vwm wm vdd 0
vs1 s1 0 0
vs2 s2 vdd 0
vs3 s3 0 0
vwd wd 0 0
vrail_t1 t1 0 0.405
vrail_t3 t3 0 1.215

* series path from the bit line through the bus to T2
vline line 0 0
vdrop line t2 10m
xmux line vdd bus dq wm vddbw 0 tayro_write_mux
xrecycler bus t1 t2 t3 s1 s2 s3 wd vddbw vddbr 0 tayro_recycler

.control
set num_threads=1
dc vline 0.01 1.62 0.005
let r = 0.01 / abs(i(vdrop))
let r_max = vecmax(r)
let index = 0
let found = -1
while index < length(r)
  if r[index] >= r_max
    let found = index
  end
  let index = index + 1
end
if found < 0
  echo "r5_error = no maximum found"
  quit 1
end
let r_max_kohm = r_max / 1000
let v_at_r_max = v(line)[found]
let mid = 162
let r_mid_kohm = r[mid] / 1000
let v_mid = v(line)[mid]
echo "r_max_kohm = $&r_max_kohm"
echo "v_at_r_max = $&v_at_r_max"
echo "r_mid_kohm = $&r_mid_kohm"
echo "v_mid = $&v_mid"
.endc
.end
