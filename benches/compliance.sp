Khaviq output compliance at codes 255 and 128
.include ../spice/khaviq_core.spice
.param vdd=1.8

* Supply, reference and driver load
.include khaviq_fixture.spice

* Core with its output current measured at the pin
* Code 255 sets the highest iout, so the highest driver voltage and the largest drop across every Msw.
* Code 128 is bit 7 alone, whose units see the full-scale voltage while carrying half the current.
xcore vdda 0 iref out en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 khaviq_core
vout out pin 0
ren vdda en 1k
rsw7 vdda sw7 1k

* Slow ramps of V(iout), code 255 first, then bits 0 to 6 fall to vssa for code 128
* A transient ramp stands in for a DC sweep, because the sweep's restarts from scratch can land on the loop's
* false state (iout near 1 uA, an OTA resistor node at -496 V at sf_hot_highv). At 90 V/s the current into the
* output's few pF of capacitance stays below 1 nA.
.param ramp=20m settle=0.2m
vlow low 0 pwl(0 {vdd} {ramp+0.06m} {vdd} {ramp+0.061m} 0)
rsw0 low sw0 1k
rsw1 low sw1 1k
rsw2 low sw2 1k
rsw3 low sw3 1k
rsw4 low sw4 1k
rsw5 low sw5 1k
rsw6 low sw6 1k

* Driver and forcing source, each through its own resistor
* The unused path is raised to 1 Tohm between analyses, so the forcing source never shares iout with the diode.
rdriver pin iout 1
rforce pin force 1e12
vforce force 0 pwl(0 0 {ramp} {vdd} {ramp+0.05m} 0 {ramp+settle} 0 {2*ramp+settle} {vdd})

* Denser driver diodes, each fed the corner's full-scale current
idrive4 0 d4 31.875u
xdrive4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
idrive3 0 d3 31.875u
xdrive3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
idrive2 0 d2 31.875u
xdrive2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
idrive1p5 0 d1p5 31.875u
xdrive1p5 d1p5 d1p5 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
idrive1 0 d1 31.875u
xdrive1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
idrive0p5 0 d0p5 31.875u
xdrive0p5 d0p5 d0p5 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.nodeset v(xcore.xloop.gbus)=0.8 v(xcore.rep)=0.8

.control
set wr_vecnames

* Full-scale voltage on the 4/1 driver at code 255
op
let vfs = v(pin)
let ifs = i(vout)
let lsb = ifs/255
let ifsua = ifs*1e6
let lsbna = lsb*1e9
echo "vfs_v = $&vfs"
echo "iout_fs_ua = $&ifsua"
echo "lsb_na = $&lsbna"

* Feed the corner's full-scale current to every driver density
alter idrive4 dc = $&ifs
alter idrive3 dc = $&ifs
alter idrive2 dc = $&ifs
alter idrive1p5 dc = $&ifs
alter idrive1 dc = $&ifs
alter idrive0p5 dc = $&ifs

* Carry the full-scale point into the ramp's plot
set vfsvalue = "$&vfs"
set ifsvalue = "$&ifs"
set lsbvalue = "$&lsb"

* Disconnect the driver and force V(iout)
alter rdriver = 1e12
alter rforce = 100

* Output resistance from DC points 20 mV either side of V_fs, code 128 and then 255
* The ramp is off the operating point by up to 0.26 LSB, far more than the 100 pA or so that 40 mV moves iout.
let centre = $vfsvalue + $ifsvalue*100
let lower = centre - 0.02
let upper = centre + 0.021
let top = v(vdda)
dc vforce $&lower $&upper 0.02 vlow 0 $&top $&top
if length(v(pin)) <> 6
  echo "compliance: expected 6 DC points, got $&length(v(pin))"
  quit 1
end
let half128 = abs(i(vout)[1] - $ifsvalue*128/255)/$lsbvalue
let half255 = abs(i(vout)[4] - $ifsvalue)/$lsbvalue
if half128 > 2 | half255 > 2
  echo "compliance: DC points far from their codes' currents, a false operating point"
  quit 1
end
let rout = (v(pin)[2] - v(pin)[0])/(i(vout)[0] - i(vout)[2])/1e6
echo "rout_128_mohm = $&rout"
let rout = (v(pin)[5] - v(pin)[3])/(i(vout)[3] - i(vout)[5])/1e6
echo "rout_255_mohm = $&rout"

* Ramp V(iout) at code 255 and then at code 128
tran 100u 40.2m 0 100u
let vsupply = v(vdda)
set wr_singlescale
wrdata op.txt all
wrdata sweep.txt v(pin) i(vout) v(low)
let vfs = $vfsvalue
let half = $lsbvalue/2
let points = length(time)

let lowest = 1
foreach code 255 128
  * Find the ramp's rows
  if $code = 255
    let start = 0
    let stop = 20e-3
  else
    let start = 20.2e-3
    let stop = 40.2e-3
  end
  let first = 0
  while time[first] < start - 1e-9
    let first = first + 1
  end
  let last = first
  while last < points - 1
    if time[last + 1] > stop + 1e-9
      break
    end
    let last = last + 1
  end
  if $code = 255
    let rampstart255 = time[first]
    let rampstop255 = time[last]
  else
    let rampstart128 = time[first]
    let rampstop128 = time[last]
  end

  * Interpolate iout at V_fs
  let j = first
  while v(pin)[j + 1] < vfs
    let j = j + 1
    if j >= last
      echo "compliance: V_fs outside the ramp at code $code"
      quit 1
    end
  end
  let fraction = (vfs - v(pin)[j])/(v(pin)[j + 1] - v(pin)[j])
  let reference = i(vout)[j] + fraction*(i(vout)[j + 1] - i(vout)[j])
  if $code = 255
    let drift = (reference - $ifsvalue)/$lsbvalue
    echo "fs_ramp_lsb = $&drift"
  end

  * First row above V_fs where iout leaves the half-LSB band
  let k = j + 1
  while abs(i(vout)[k] - reference) <= half
    let k = k + 1
    if k > last
      echo "compliance: iout stays in the band up to vdda at code $code"
      quit 1
    end
  end
  let step = i(vout)[k] - i(vout)[k - 1]
  let target = reference + half*step/abs(step)
  let fraction = (target - i(vout)[k - 1])/step
  let compliance = v(pin)[k - 1] + fraction*(v(pin)[k] - v(pin)[k - 1])
  let margin = (compliance - vfs)*1000
  echo "compliance_{$code}_v = $&compliance"
  echo "margin_{$code}_mv = $&margin"
  if $code = 255
    let lowest = compliance
    let compliance255 = compliance
  else
    let lowest = min(lowest, compliance)
    let compliance128 = compliance
  end
end

let worst = (lowest - vfs)*1000
echo "compliance_margin_mv = $&worst"
shell rm -f compliance.txt
echo "vfs compliance_128 compliance_255 start_255 stop_255 start_128 stop_128" >> compliance.txt
echo "$&vfs $&compliance128 $&compliance255 $&rampstart255 $&rampstop255 $&rampstart128 $&rampstop128" >> compliance.txt

* Diode voltage of each driver density at full scale, against the lower compliance
* The widths fall in order, so the last one with 100 mV of room is the densest that keeps it.
compose widths values 4 3 2 1.5 1 0.5
let index = 0
let densest = 0
foreach width 4 3 2 1p5 1 0p5
  let diode = v(d{$width})[0]
  let room = (lowest - diode)*1000
  echo "driver_w{$width}_v = $&diode"
  echo "driver_w{$width}_margin_mv = $&room"
  if room >= 100
    let densest = widths[index]
  end
  let index = index + 1
end
echo "densest_driver_w_um = $&densest"
.endc
.end
