* dark_ref_loop: phase margin of the cathode loop opened at vdk
.include ../circuits/dark_ref.sp
* The cathode's conductances are picosiemens, which the default pivot
* thresholds refuse, so the operating point falls into gmin stepping, where
* dark_ref has no solution. Lower both thresholds and let the direct
* solution run long.
.options method=gear reltol=1e-4 abstol=1e-16 pivtol=1e-20 pivrel=1e-6 itl1=20000

* dark_source device
.param source_w=2u source_l=6u

* supplies, vddk from vdda through its line
vdd vdda 0 {vdd}
rline vdda vddk 100

* 64 pixels' dark sources on vdk, pd nodes at vdda / 2 through 1 kOhm
vload load_src 0 {vdd/2}
rload load_src pd_load 1k
xload pd_load vdk vddk vddk sg13_hv_pmos w={64*source_w} l={source_l} ng=64

* dark_ref's two halves, opened at vdk between the follower and the
* supplying PMOS by a series voltage and a shunt current injection. Both
* are zero at DC, so the operating point is the closed loop's.
xamp cath vdk_amp pbias vddk vdda 0 dark_ref_amp
vinject vdk_amp vdk dc 0 ac 0
iinject 0 vdk dc 0 ac 0
xsense cath vdk pbias vddk 0 dark_ref_sense

* The operating point can settle on a rail without a hint: start the cathode
* at vdda / 2 and vdk near its V_SG below vddk.
.nodeset v(cath)={vdd/2} v(vdk)={vdd-0.45} v(vdk_amp)={vdd-0.45}

.control
set num_threads=1
save v(vdk_amp) v(vdk) v(cath) i(vinject)

* voltage injection
alter vinject acmag=1
ac dec 20 0.1 100meg
let loop_v = -v(vdk_amp)/v(vdk)
let amp_gain_vector = abs(v(vdk_amp)/v(cath))
let amp_gain = amp_gain_vector[0]
setplot const
let amp_gain = ac1.amp_gain

* current injection
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 0.1 100meg
let loop_i = -i(vinject)/(i(vinject) + 1)

* loop gain from both injections
let loop_v = ac1.loop_v
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
meas ac crossing_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=crossing_hz
let phase_margin_deg = 180 + crossing_deg
let crossing_khz = crossing_hz/1000

* A loop still above 0 dB at the last frequency has no crossing here.
let last_db = loop_db[length(loop_db) - 1]
if last_db gt 0
  echo "error: loop gain is $&last_db dB at 100 MHz"
  quit 1
end

echo "amp_gain = $&const.amp_gain"
echo "dc_gain_db = $&dc_gain_db"
echo "crossing_khz = $&crossing_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
