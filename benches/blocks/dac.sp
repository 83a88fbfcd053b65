dac block testbench

.include build/models/tt.spice
.include cells/dac.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdac_supply vdd dac_vdd 0

* ptat reference with its source impedance
Biref vdd ref_source i = 1u * (temper + 273.15) / 300.15 * iref_scale
Rref vdd ref_source 1g
Vref_sense ref_source ref_pin 0

* code inputs
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0

Xdac dac_vdd vss ref_pin code0 code1 code2 code3 code4 code5 io dac

* bias block pfet diode
Vload_sense vdd load_source 0
Xload io io load_source vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* Every vector the sweep keeps is made before the first op, in the constants plot,
* because a vector made after an op belongs to that op's plot and is lost at the next one.
let current = vector(64)
let code = 0
let level = 0
let high = 0
let reference = 0
let margin0 = 1
let margin32 = 1
let margin63 = 1
let cascode0 = 1
let cascode32 = 1
let cascode63 = 1
let own0 = 0
let own63 = 0
let sat = vector(11)
let trio = vector(3)
let io0 = 0
let io63 = 0
let mirror0 = 0
let mirror63 = 0
let io_before = 0
let io_shift = 0
let rout_up = 0
let rout_down = 0
let smallest_step = 0
let monotonic = 0

op
let high = v(vdd)
let reference = i(Vref_sense)

* code sweep
while code < 64
  let level = high * (floor(code / 1) - 2 * floor(code / 2))
  alter Vcode0 dc = $&level
  let level = high * (floor(code / 2) - 2 * floor(code / 4))
  alter Vcode1 dc = $&level
  let level = high * (floor(code / 4) - 2 * floor(code / 8))
  alter Vcode2 dc = $&level
  let level = high * (floor(code / 8) - 2 * floor(code / 16))
  alter Vcode3 dc = $&level
  let level = high * (floor(code / 16) - 2 * floor(code / 32))
  alter Vcode4 dc = $&level
  let level = high * (floor(code / 32) - 2 * floor(code / 64))
  alter Vcode5 dc = $&level
  op
  let current[code] = i(Vload_sense)

  * saturation margin, vds - vdsat of the conducting devices, at codes 0, 32 and 63
  if code = 0 | code = 32 | code = 63
    let sat = vector(11) * 0 + 1
    let sat[0] = v(io) - v(xdac.mirror_base) - @m.xdac.xcascode_base.msky130_fd_pr__nfet_01v8[vdsat]
    let sat[1] = v(xdac.mirror_base) - @m.xdac.xbase1.msky130_fd_pr__nfet_01v8[vdsat]
    let sat[2] = v(xdac.vcasc) - @m.xdac.xbias_diode.msky130_fd_pr__nfet_01v8[vdsat]
    let sat[3] = v(xdac.bias_p) - @m.xdac.xbias_sink.msky130_fd_pr__nfet_01v8[vdsat]
    let sat[4] = v(vdd) - v(xdac.vcasc) - @m.xdac.xbias_source.msky130_fd_pr__pfet_01v8[vdsat]
    let sat[9] = v(xdac.mirror_ref) - @m.xdac.xref1.msky130_fd_pr__nfet_01v8[vdsat]
    let sat[10] = v(ref_pin) - v(xdac.mirror_ref) - @m.xdac.xcascode_ref.msky130_fd_pr__nfet_01v8[vdsat]
    if code = 63
      let sat[5] = v(io) - v(xdac.mirror0) - @m.xdac.xcascode0.msky130_fd_pr__nfet_01v8[vdsat]
      let sat[6] = v(io) - v(xdac.mirror5) - @m.xdac.xcascode5.msky130_fd_pr__nfet_01v8[vdsat]
      let sat[7] = v(xdac.mirror0) - @m.xdac.xbit0_1.msky130_fd_pr__nfet_01v8[vdsat]
      let sat[8] = v(xdac.mirror5) - @m.xdac.xbit5_1.msky130_fd_pr__nfet_01v8[vdsat]
      let margin63 = vecmin(sat)
      let trio[0] = sat[0]
      let trio[1] = sat[5]
      let trio[2] = sat[6]
      let cascode63 = vecmin(trio)
      let own63 = i(Vdac_supply)
      let io63 = v(io)
      let mirror63 = v(xdac.mirror5)
    end
    if code = 32
      let sat[6] = v(io) - v(xdac.mirror5) - @m.xdac.xcascode5.msky130_fd_pr__nfet_01v8[vdsat]
      let sat[8] = v(xdac.mirror5) - @m.xdac.xbit5_1.msky130_fd_pr__nfet_01v8[vdsat]
      let margin32 = vecmin(sat)
      let trio[0] = sat[0]
      let trio[1] = sat[6]
      let trio[2] = sat[6]
      let cascode32 = vecmin(trio)
    end
    if code = 0
      let margin0 = vecmin(sat)
      let cascode0 = sat[0]
      let own0 = i(Vdac_supply)
      let io0 = v(io)
      let mirror0 = v(xdac.mirror_base)
    end
  end
  let code = code + 1
end

* output impedance at code 63, io moved by 0.2 v each way
let io_before = v(io)
alter Vload_sense dc = -0.2
op
let io_shift = v(io) - io_before
let rout_up = 100 * abs(i(Vload_sense) - current[63]) / current[63] * 0.2 / io_shift
alter Vload_sense dc = 0.2
op
let io_shift = io_before - v(io)
let rout_down = 100 * abs(i(Vload_sense) - current[63]) / current[63] * 0.2 / io_shift
alter Vload_sense dc = 0

* linearity
let step = (current[63] - current[0]) / 63
let dnl = (current[1,63] - current[0,62]) / step - 1
let inl = (current - current[0]) / step - vector(64)
let dnl_max = vecmax(abs(dnl))
let inl_max = vecmax(abs(inl))
let smallest_step = vecmin(current[1,63] - current[0,62])
let monotonic = 0
if smallest_step > 0
  let monotonic = 1
end

let io_code0 = current[0] * 1e6
let io_code1 = current[1] * 1e6
let io_code31 = current[31] * 1e6
let io_code32 = current[32] * 1e6
let io_code33 = current[33] * 1e6
let io_code62 = current[62] * 1e6
let io_code63 = current[63] * 1e6
let iref_ua = reference * 1e6
let ratio0 = current[0] / reference
let ratio63 = current[63] / reference
let own_ua = 1e6 * (own0 + own63 + abs(own0 - own63)) / 2
let trio[0] = margin0
let trio[1] = margin32
let trio[2] = margin63
let margin_mv = 1000 * vecmin(trio)
let cascode0_mv = 1000 * cascode0
let cascode32_mv = 1000 * cascode32
let cascode63_mv = 1000 * cascode63
let base_ratio = current[0] / reference
let step_ratio = (current[63] - current[0]) / 63 / reference
echo "iref_ua = $&iref_ua"
echo "io_code0_ua = $&io_code0"
echo "io_code1_ua = $&io_code1"
echo "io_code31_ua = $&io_code31"
echo "io_code32_ua = $&io_code32"
echo "io_code33_ua = $&io_code33"
echo "io_code62_ua = $&io_code62"
echo "io_code63_ua = $&io_code63"
echo "ratio_code0 = $&ratio0"
echo "ratio_code63 = $&ratio63"
echo "dnl_max = $&dnl_max"
echo "inl_max = $&inl_max"
echo "monotonic = $&monotonic"
echo "io_v_code0 = $&io0"
echo "io_v_code63 = $&io63"
echo "mirror_v_code0 = $&mirror0"
echo "mirror_v_code63 = $&mirror63"
echo "sat_margin_mv = $&margin_mv"
echo "cascode_margin_code0_mv = $&cascode0_mv"
echo "cascode_margin_code32_mv = $&cascode32_mv"
echo "cascode_margin_code63_mv = $&cascode63_mv"
echo "base_ratio = $&base_ratio"
echo "step_ratio = $&step_ratio"
echo "own_supply_ua = $&own_ua"
echo "rout_up_pct = $&rout_up"
echo "rout_down_pct = $&rout_down"
.endc

.end
