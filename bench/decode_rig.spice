.include receiver_rig.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) v(clks) v(sym) v(xdut.xcmp.inp) v(xdut.xcmp.inn) v(vddsrc) v(vdddsrc) i(vvdd) i(vvddd)
tran 5p $&stop_time 0 10p
let power = -v(vddsrc)*i(vvdd) - v(vdddsrc)*i(vvddd)
wrdata decode.dat v(dout) v(clks) v(sym) v(xdut.xcmp.inp) v(xdut.xcmp.inn) power

* trip point of the threshold with no input, by bisection
* the bounds live in the const plot, since every tran makes a new current plot
alter vamp dc = 0
setplot const
let low = -30e-3
let high = 30e-3
repeat 9
  setplot const
  let middle = (low + high)/2
  alter vvth dc = $&middle
  tran 10p 32n 0 50p
  let held = v(dout)[length(v(dout)) - 1]
  set decided = "$&held"
  setplot const
  if $decided > 0.8
    let low = middle
  else
    let high = middle
  end
end
let offset = 500*(low + high)
echo "offset_mv = $&offset"
.endc
