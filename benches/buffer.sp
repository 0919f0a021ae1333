* buffer: follower gain, local loop peaking and gate pole with the pass load
* The buffer alone, from its schematic; the regulator benches hold the drawn core.
.include $ROOT/cells/buffer.spice

vin vin 0 {vdd}
vbuf vin vinb 0

* IBN DIODE AND BENCH SINK
xpd1 ibn ibn vin vin sg13_hv_pmos w=4u l=2u ng=1
xpd2 ibn ibn vin vin sg13_hv_pmos w=4u l=2u ng=1
ibn ibn 0 2u

* The low-input pull-down is idle inside the regulation window: its gate is grounded.
vdropout dropout 0 0
x1 vinb 0 va ibn gate dropout hold buffer
xp vin gate drain drain pass
vdrain drain 0 1.8
vva va 0 1

.options method=gear reltol=1e-4
.control
set num_threads=1

* VA AT 0.1 AND 50 MA
dc vva 0 4 2m
let ipass = i(vdrain)
* A failed meas leaves its vector as it was, so each one starts from a value
* that no real crossing can give, and the figures are withheld if one is left.
set measured = 1
let va_heavy = -1
let va_light = -1
meas dc va_heavy when ipass=50m
meas dc va_light when ipass=0.1m cross=last
if va_heavy < 0 or va_light < 0
  set measured = 0
end
set va_heavy_v = $&va_heavy
set va_light_v = $&va_light

set peak_worst = -100
set valid = 1
foreach va_point $va_light_v $va_heavy_v
  alter vva dc = $va_point
  op
  if v(hold) > v(vin)/2
    set valid = 0
  end
  let vsg_follower = v(gate) - v(va)
  let ibuf = i(vbuf)*1e6
  set vsg_follower_v = $&vsg_follower
  set ibuf_v = $&ibuf

  * follower response, VA driven
  alter vva acmag = 1
  ac dec 40 1k 10g
  let follow = mag(v(gate)/v(va))
  let gain = follow[0]
  let f_gate = -1
  meas ac f_gate when follow=gain/sqrt(2)
  if f_gate < 0
    set measured = 0
  end
  let cva = -imag(i(vva)[160])/(2*pi*frequency[160])*1e15
  set gain_v = $&gain
  set f_gate_v = $&f_gate
  set cva_v = $&cva
  alter vva acmag = 0

  * LOCAL LOOP
  * The follower's local loop has no break point in the drawn core, so its
  * damping is read from the peaking of the VA to GATE response.
  let peaking = db(maximum(follow)/gain)
  if peaking > $peak_worst
    set peak_worst = $&peaking
  end
end

if $valid = 0
  echo "buffer: hold still asserted with IBN at its full value"
else
  if $measured = 0
    echo "buffer: a measure found no crossing"
  else
    echo "gain_b = $gain_v"
    echo "vsg_follower_v = $vsg_follower_v"
    echo "follow_peaking_db = $peak_worst"
    echo "gate_pole_hz = $f_gate_v"
    echo "va_cap_ff = $cva_v"
    echo "ibuf_ua = $ibuf_v"
  end
end
.endc
.end
