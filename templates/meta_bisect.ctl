* balance point: bisection of the data-edge offset
* Loop state is made before the first analysis so that it lives in the
* const plot; vectors made after a tran vanish with its plot.
let lo = {{lo}}
let hi = {{hi}}
let mid = 0
let t1 = 0
let t2 = 0
let sign = 0

let t1 = {{base}} + lo - {{half_ramp}}
let t2 = {{base}} + lo + {{half_ramp}}
alter @vdata[pwl] = [ 0 {{d_old}} $&t1 {{d_old}} $&t2 {{d_new}} ]
tran {{tstep}} {{tstop}}
let m_dres = {{sense}} * (v(xdut.{{s1}}) - v(xdut.{{s2}}))
meas tran m_dend FIND m_dres AT={{tstop}}
echo "bracket_lo = $&m_dend"

let t1 = {{base}} + hi - {{half_ramp}}
let t2 = {{base}} + hi + {{half_ramp}}
alter @vdata[pwl] = [ 0 {{d_old}} $&t1 {{d_old}} $&t2 {{d_new}} ]
tran {{tstep}} {{tstop}}
let m_dres = {{sense}} * (v(xdut.{{s1}}) - v(xdut.{{s2}}))
meas tran m_dend FIND m_dres AT={{tstop}}
echo "bracket_hi = $&m_dend"

repeat {{halvings}}
  let mid = (lo + hi) / 2
  let t1 = {{base}} + mid - {{half_ramp}}
  let t2 = {{base}} + mid + {{half_ramp}}
  alter @vdata[pwl] = [ 0 {{d_old}} $&t1 {{d_old}} $&t2 {{d_new}} ]
  tran {{tstep}} {{tstop}}
  let m_dres = {{sense}} * (v(xdut.{{s1}}) - v(xdut.{{s2}}))
  meas tran m_dend FIND m_dres AT={{tstop}}
  if m_dend > 0
    let lo = mid
  else
    let hi = mid
  end
end
echo "balance_lo = $&lo"
echo "balance_hi = $&hi"
