Khaviq power-on reset and regulation flag alone
.param vdd=1.8

* Supplies: vccd rises and falls once with vdda up, then vdda with vccd up, then both hold
* Each ramp takes 100 us, slow beside the detectors' microsecond response, so the trip levels
* are static ones. The other supply sits at its corner value, the end where its pull-ups are
* weakest against the sensing pair.
vdda vdda 0 pwl(0 {vdd} 250u {vdd} 350u 0 450u {vdd})
vccd vccd 0 pwl(0 0 100u 2 200u 0 210u {vccd})

* en low in power-down, then high for the flag's current
ven ensrc 0 pwl(0 0 500u 0 501u {vdd})
ren ensrc en 1k

* Reference diode on iref, and rep from a source through the replica's impedance
iref 0 irefsrc 1u
rsource irefsrc 0 100meg
viref irefsrc ref 0
xdref ref ref 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.73 as=0.73 pd=5.58 ps=5.58
vrep repsrc 0 0.8
rrep repsrc rep 150k

* The corner's vccd, for the control section
vlevel level 0 {vccd}
rlevel level 0 1meg

* Block, with a standard-cell input on each output
xpor vdda 0 vccd 0 en ref rep por flag khaviq_por
xload_por por 0 0 vccd vccd loadpor sky130_fd_sc_hd__buf_1
xload_flag flag 0 0 vccd vccd loadflag sky130_fd_sc_hd__buf_1

.tran 100n 520u 0 200n

.control
set wr_vecnames
set wr_singlescale

* Set rep at ref before the transient
op
let vsupply = v(vdda)
let reference = v(ref)
let replica = v(rep)
wrdata op.txt vsupply reference replica
let vr = v(ref)
set vrs = "$&vr"
let supply = v(vdda)
set vddv = "$&supply"
let mid = v(level)/2
set vmid = "$&mid"
alter vrep dc=$vrs
run

* Trip levels, read on por against half of vccd
meas tran vccd_rise_v find v(vccd) when v(xpor.q)=0.5*v(vccd) fall=last from=20u to=100u
meas tran vccd_fall_v find v(vccd) when v(xpor.q)=0.5*v(vccd) rise=1 from=100u to=199u
meas tran vdda_fall_v find v(vdda) when v(por)=0.5*v(vccd) rise=1 from=250u to=350u
meas tran vdda_rise_v find v(vdda) when v(por)=0.5*v(vccd) fall=1 from=350u to=450u

* Power-down current of the block, both supplies
meas tran idda avg i(vdda) from=480u to=500u
meas tran iccd avg i(vccd) from=480u to=500u
let leak = -(idda + iccd)*1e9
echo "por_leak_na = $&leak"

* Active current with the flag up
meas tran adda avg i(vdda) from=510u to=520u
meas tran accd avg i(vccd) from=510u to=520u
meas tran flag_end find v(flag) at=519u
let active = -(adda + accd)*1e6
echo "flag_ua = $&active"
let flagup = flag_end/v(level)[0]
echo "flag_level = $&flagup"

* Window of rep about ref, supplies at the corner and en held high
let twice = 2*$vmid
set vccdv = "$&twice"
alter vdda dc=$vddv
alter vccd dc=$vccdv
alter ven dc=$vddv
let lo = $vrs - 0.15
let hi = $vrs + 0.15
dc vrep $&lo $&hi 0.5m
meas dc wlow when v(flag)=$vmid rise=1
meas dc whigh when v(flag)=$vmid fall=1
let window_low = (wlow - $vrs)*1000
let window_high = (whigh - $vrs)*1000
let half = min(-window_low, window_high)
echo "window_low_mv = $&window_low"
echo "window_high_mv = $&window_high"
echo "window_half_mv = $&half"

* iref at which the flag rises, rep held at ref
alter vrep dc=$vrs
dc iref 0 1.2u 5n
meas dc itrip when v(flag)=$vmid rise=1
let trip = itrip*1e6
echo "iref_trip_ua = $&trip"
.endc
.end
