rectifier mean output for a sine input
* The pair half and the single-ending mirror carry the sine in antiphase
* over their common current, so the input is a sine about zero. Its dc
* offset is trimmed first with the sine at zero. Four periods run and
* retina post rectifier_tran reads the last three from rectifier_tran.txt.
* abstol and chgtol sit three decades under ngspice's defaults, at which
* the charge error reached a fifth of the output on these nodes.

.include $ROOT/build/sizing/ab_pixel.sp
.csparam frequency={freq_hz}
.csparam stop={4/freq_hz}
.options abstol=1e-15 chgtol=1e-16

vsupply vdd 0 {vdd}
vground vss 0 0
ibdiff ibdiff vss {ibdiff}
* 1 uF holds the level; a 1 F hold stalls Newton in hsa mode
xlevel vdd vss level photoreceptor_level
cquiet level vss 1u
xdrive vdd vss level drive source sink rectifier_drive
isource source vss dc {ibdiff/4} sin({ibdiff/4} {amplitude_na*0.5e-9} {freq_hz})
isink vdd sink dc {ibdiff/4} sin({ibdiff/4} {-amplitude_na*0.5e-9} {freq_hz})
itrim vdd sink dc 0
vsense drive in 0
vout out vss {vdd/2}

xdut vdd vss ibdiff in out rectifier

.control
set noaskquit
echo "frequency_hz = $&frequency"

* OFFSET: the mirror side is trimmed until no current reaches IN
set trim = "0"
repeat 4
  op
  let step = $trim + i(vsense)
  set trim = "$&step"
  alter itrim dc = $trim
end
op
let offset = i(vsense) * 1e12
echo "offset_pa = $&offset"

tran 0.5u $&stop 0 0.5u
let input = i(vsense)
let output = -i(vout)
wrdata rectifier_tran.txt input output
let low = vecmin(v(in)) * 1e3
let high = vecmax(v(in)) * 1e3
echo "input_low_mv = $&low"
echo "input_high_mv = $&high"

.endc
.end
