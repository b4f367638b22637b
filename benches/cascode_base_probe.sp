* common-base input resistance of the gain cell against the inductance of its cascode base lead
.lib models/cornerHBT.lib hbt_typ
Vcc vcc 0 2.0
Rload vcc out 50
XQ2 out cb mid 0 npn13G2 Nx=4
XQ1 mid in 0 0 npn13G2 Nx=4
Ibase 0 in dc 9.5u
Lcb cb cbd {lcb}
.param lcb=50p
Vcb cbd 0 1.2
Iprobe 0 mid dc 0 ac 1
.control
op
print -i(Vcc)
foreach l 1f 50p 200p
  alterparam lcb = $l
  reset
  ac dec 20 1g 300g
  let r = real(v(mid))
  meas ac rmin min r
  meas ac fneg when r=0 cross=1
end
.endc
.end
