* follower.sp  follower error over the transfer curve

* -----------------------------------------------------------------------------
* Fixture
* -----------------------------------------------------------------------------
* Read from the same staircase in time as the transfer bench.
.param vdd=1.8
.include benches/staircase.sp

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
tran 50n 87u
* OUT and VO on a uniform grid of 50 ns, so a sample is an index
linearize v(out) v(xdut.vo)
let grid  = 50n
let tzero = 11u
let tstep = 2u

* OUT and VO at the end of each step
let cur  = vector(37)
let vout = vector(37)
let vo   = vector(37)
let k = 0
while k < 37
  let at_step = floor((tzero + (k + 1) * tstep) / grid) - 1
  let cur[k]  = 0.2u + 0.05u * k
  let vout[k] = v(out)[at_step]
  let vo[k]   = v(xdut.vo)[at_step]
  let k = k + 1
end

setplot new
let i_in  = tran2.cur
let v_out = tran2.vout
let v_vo  = tran2.vo
setscale i_in
set wr_singlescale
set wr_vecnames
wrdata follower.txt v_out v_vo
.endc
.end
