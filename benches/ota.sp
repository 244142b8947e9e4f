ota_fc open-loop gain, transconductance and supply current

* supplies, one per instance
vdda vdda 0 {vdd}
vddg vddg 0 {vdd}
vddh vddh 0 {vdd}
vss vss 0 0

* VCM through 1 kOhm
vcm cmsrc 0 {vdd/2}
rcm cmsrc cm 1k

* open loop: DC feedback through 1 GOhm and 1 F, output moved by vshift
iiba vdda iba 10u
vac inp cm dc 0 ac 1
xol vdda vss inp inn out iba ota_fc
rfb out fb 1g
vshift fb inn 0
cfb inn 0 1
cload out 0 12.7p

* transconductance with the output held at VCM by its own source
vcmg cmgsrc 0 {vdd/2}
rcmg cmgsrc cmg 1k
iibg vddg ibg 10u
vacg inpg cmg dc 0 ac 1
xgm vddg vss inpg cmg outg ibg ota_fc
vholdg outg 0 {vdd/2}

* the same at the OTA1 current
vcmh cmhsrc 0 {vdd/2}
rcmh cmhsrc cmh 1k
iibh vddh ibh 6.67u
vach inph cmh dc 0 ac 1
xgmh vddh vss inph cmh outh ibh ota_fc
vholdh outh 0 {vdd/2}

.control
set num_threads=1
save out i(vdda) i(vholdg) i(vholdh)

* supply current from a transient, reference included
tran 1n 2u
let idd_avg = 1e30
meas tran idd_avg avg i(vdda) from=1u to=2u
if idd_avg > 1e29
  echo "ota: supply current measure failed"
  quit 1
end
let idd_ua = -idd_avg/1u
set idd = "$&idd_ua"

* gain at VCM and transconductance at 1 kHz
ac dec 20 1 1g
let unity_hz = 1e30
meas ac unity_hz when vdb(out)=0
if unity_hz > 1e29
  echo "ota: unity-gain crossing not found"
  quit 1
end
let a0_db = vdb(out)[0]
let gm_ms = mag(i(vholdg)[60])*1000
let gm_ib667_ms = mag(i(vholdh)[60])*1000
let ugbw_mhz = unity_hz/1e6
set a0 = "$&a0_db"
set gm = "$&gm_ms"
set gmh = "$&gm_ib667_ms"
set ugbw = "$&ugbw_mhz"

* gain at the swing ends, VCM -/+ 0.4 V
alter vshift dc = -0.4
ac dec 1 1 10
let a0_low_db = vdb(out)[0]
set a0low = "$&a0_low_db"
alter vshift dc = 0.4
ac dec 1 1 10
let a0_high_db = vdb(out)[0]
set a0high = "$&a0_high_db"

echo "a0_db = $a0"
echo "gm_ms = $gm"
echo "gm_ib667_ms = $gmh"
echo "ugbw_mhz = $ugbw"
echo "idd_ua = $idd"
echo "a0_low_db = $a0low"
echo "a0_high_db = $a0high"
quit 0
.endc
.end
