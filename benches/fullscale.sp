Khaviq full-scale current at code 255
.include ../spice/khaviq_core.spice
.param vdd=1.8

* Supply, reference and driver load
.include khaviq_fixture.spice

* Core at code 255, loop closed
xcore vdda 0 iref iout en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 khaviq_core
ren vdda en 1k
rsw0 vdda sw0 1k
rsw1 vdda sw1 1k
rsw2 vdda sw2 1k
rsw3 vdda sw3 1k
rsw4 vdda sw4 1k
rsw5 vdda sw5 1k
rsw6 vdda sw6 1k
rsw7 vdda sw7 1k

* Unit copy at the array's bias, for the margins of Ms and Msw
* Its gate and output follow gbus and iout through buffers, because the extracted array's own devices can't be probed.
egate probegate 0 xcore.xloop.gbus 0 1
eout probeout 0 iout 0 1
xprobe vdda 0 probegate 0 probeout khaviq_unit

* Thermal voltage for the saturation margins
bkt kt4 0 v=4*1.380649e-23*(temper+273.15)/1.602176634e-19
rkt kt4 0 1meg

.nodeset v(xcore.xloop.gbus)=0.8 v(xcore.rep)=0.8

.control
set wr_vecnames
op
let vsupply = v(vdda)
wrdata op.txt all

* Full-scale error against 255/8 of the reference
let fs = i(viout)
let ref = i(viref)
let error = 100*(fs/(ref*255/8) - 1)
echo "error_pct = $&error"
let fsua = fs*1e6
echo "iout_fs_ua = $&fsua"
set fsvalue = "$&fs"
shell rm -f supply.txt
echo "vdda iout iref" >> supply.txt
echo "$&vsupply $&fs $&ref" >> supply.txt

* Headroom margins, V_DS above the larger of vdsat and 4kT/q
let floor = v(kt4)
let ms = abs(@m.xprobe.xxms.msky130_fd_pr__pfet_01v8[vds]) - max(@m.xprobe.xxms.msky130_fd_pr__pfet_01v8[vdsat], floor)
let msw = abs(@m.xprobe.xxmsw.msky130_fd_pr__pfet_01v8[vds]) - max(@m.xprobe.xxmsw.msky130_fd_pr__pfet_01v8[vdsat], floor)
let pair = @m.xcore.xloop.xota.xxm1.msky130_fd_pr__nfet_01v8_lvt[vds] - max(@m.xcore.xloop.xota.xxm1.msky130_fd_pr__nfet_01v8_lvt[vdsat], floor)
let gbus = @m.xcore.xloop.xota.xxm2.msky130_fd_pr__nfet_01v8_lvt[vds] - max(@m.xcore.xloop.xota.xxm2.msky130_fd_pr__nfet_01v8_lvt[vdsat], floor)
let tail = @m.xcore.xloop.xota.xxm5.msky130_fd_pr__nfet_01v8[vds] - max(@m.xcore.xloop.xota.xxm5.msky130_fd_pr__nfet_01v8[vdsat], floor)
let margin = min(min(min(ms, msw), min(pair, gbus)), tail)*1000
let ms = ms*1000
let msw = msw*1000
let pair = pair*1000
let gbus = gbus*1000
let tail = tail*1000
echo "margin_ms_mv = $&ms"
echo "margin_msw_mv = $&msw"
echo "margin_pair_mv = $&pair"
echo "margin_gbus_mv = $&gbus"
echo "margin_tail_mv = $&tail"
echo "headroom_mv = $&margin"

* Supply sweep
alter vdda dc=1.62
op
set low = "$&i(viout)"
echo "$&v(vdda) $&i(viout) $&i(viref)" >> supply.txt
alter vdda dc=1.98
op
let high = i(viout)
echo "$&v(vdda) $&i(viout) $&i(viref)" >> supply.txt
let change = 100*abs(high - $low)/$fsvalue
echo "supply_change_pct = $&change"
.endc
.end
