Measure inside a foreach loop, guarded as in the buffer bench

.param cval=1n

vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 {cval}

.control
set num_threads=1
set measured = 1
foreach stop 10meg $stoplast
  ac dec 10 10 $stop
  let follow = mag(v(out))
  let f_pole = -1
  meas ac f_pole when follow=0.7071
  if f_pole < 0
    set measured = 0
  end
  set f_pole_v = $&f_pole
end

if $measured = 0
  echo "loop: a measure found no crossing"
else
  echo "f_pole_hz = $f_pole_v"
end
.endc
.end
