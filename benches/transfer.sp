* transfer.sp  output against input current, 0.2 to 2.0 uA

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
* A DC sweep of the drawn core fell into transient operating points under
* mismatch at 1.62 V, so the curve is read from a staircase in time instead
* (design note "The DC sweeps fell into transient points").
.param vdd=1.8
.include benches/staircase.sp

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
tran 50n 87u
* OUT, VO and IN on a uniform grid of 50 ns, so a sample is an index
linearize v(out) v(xdut.vo) v(in)
let grid  = 50n
let tzero = 11u
let tstep = 2u

* zero input at the end of the wake, 10 us after enable
let at_zero     = floor(tzero / grid) - 1
let vout_zero_v = v(out)[at_zero]
let vo_zero_v   = v(xdut.vo)[at_zero]
let in_zero_v   = v(in)[at_zero]

* OUT at the end of each step, and the summing node at full scale
let cur  = vector(37)
let vout = vector(37)
let k = 0
while k < 37
  let at_step = floor((tzero + (k + 1) * tstep) / grid) - 1
  let cur[k]  = 0.2u + 0.05u * k
  let vout[k] = v(out)[at_step]
  let k = k + 1
end
let in_full_v = v(in)[at_step]
print vout_zero_v vo_zero_v in_zero_v in_full_v

setplot new
let i_in  = tran2.cur
let v_out = tran2.vout
setscale i_in
set wr_singlescale
set wr_vecnames
wrdata transfer.txt v_out
.endc
.end
