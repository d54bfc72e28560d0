* Input impedance at 24 GHz of a spiral test cell Xdut, with its device at 4.8 mA and 0.6 V drain

* IN sets the gate's DC through the spiral; S and VSS are grounded
Vin in 0 dc 0.6 ac 0
Vd d 0 dc 0.6

.control
* the IN voltage for 4.8 mA of drain current
dc Vin 0.3 1.2 2m
meas dc vin_v find v(in) when vd#branch=-4.8e-3
set vin = $&vin_v
alter Vin dc = $vin
op
let id_ma = -1e3 * i(Vd)
print id_ma

* no figure unless the search found the bias, since a failed meas leaves IN at 0.6 V
if abs(id_ma - 4.8) < 0.048
  alter Vin ac = 1
  ac lin 1 24e9 24e9
  let zin = -1 / i(Vin)
  let zin_re_ohm = real(zin)
  let zin_im_ohm = imag(zin)
  print zin_re_ohm zin_im_ohm
else
  echo "no impedance: the bias search did not reach 4.8 mA"
end
.endc

.end
