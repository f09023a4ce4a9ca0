* ina start-up from a supply ramp

* the case: ramp time of the supply from 0 V, the rail that fbp, fbn, outp and outn start at (0 for
* vss, 1 for vdd) and the supply monitor's release voltage; the control section runs every case
.param ramp = 10m
.param rail = 0
.param release = 1.40

* por stretches its reset by rst_delay into rst and releases rstq rstq_delay after rst. rst_delay
* covers the rest of a 10 ms ramp after the earliest release (2.93 ms from 1.40 V to 1.98 V) and the
* preset's settling, in which vk must unwind what the cmfb gathered while the outputs sat at a rail.
.param rst_delay = 30m
.param rstq_delay = 10m

* both outputs must be within band of vcm before the tone starts, window after the supply's final
* value; a case still outside then reads the window's length, which fails the row. The tone runs
* for two periods and the second is measured.
.param band = 20m
.param window = 110m
.param tone = 1m
.param tone_hz = 20

.param t_release = {ramp * min(release / vdd, 1)}
.param t_rst = {t_release + rst_delay}
.param t_rstq = {t_rst + rstq_delay}
.param t_tone = {ramp + window}
.param t_stop = {t_tone + 2 / tone_hz}
.param edge = 1u

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd ibias dc 25n
brst rst 0 v = v(vdd) * max(0, min(1, (t_rst - time) / edge))
brstq rstq 0 v = v(vdd) * max(0, min(1, (t_rstq - time) / edge))

* the inputs and vocm from the block's vcm without load, the tone split evenly about it
eic ic 0 vcm 0 1
vid d 0 dc 0 sin(0 {tone} {tone_hz} {t_tone})
ep inp ic d 0 0.5
en ic inn d 0 0.5
eocm vocm 0 vcm 0 1
cl1 outp 0 5p
cl2 outn 0 5p
xdut vdd 0 inp inn outp outn vcm vocm ibias rst rstq ina

* the start state: fbp, fbn, outp and outn held at the rail through 1 mS until the supply reaches
* its final value, then let go
.param g_start = 1m
.func held() {g_start * max(0, min(1, (ramp - time) / edge))}
bsp 0 xdut.fbp i = held() * (rail * v(vdd) - v(xdut.fbp))
bsn 0 xdut.fbn i = held() * (rail * v(vdd) - v(xdut.fbn))
bop 0 outp i = held() * (rail * v(vdd) - v(outp))
bon 0 outn i = held() * (rail * v(vdd) - v(outn))

* the times the control section needs, as node voltages, and the tone's quadrature references
bramp at_ramp 0 v = ramp
bband at_band 0 v = band
brst_time at_rst 0 v = t_rst
btone at_tone 0 v = t_tone
bstop at_stop 0 v = t_stop
bsin tone_sin 0 v = sin(2 * pi * tone_hz * (time - t_tone))
bcos tone_cos 0 v = cos(2 * pi * tone_hz * (time - t_tone))

* At the default truncation tolerance of 7 the power-up took 17 Newton iterations a step at ff, 60 C,
* and at fs, 60 C, 1.98 V it ended in a wrong state (48.2 dB) where tolerances of 1 and 3, reltol =
* 1e-4 and a 20 us step all agree on 40.0 dB.
.option trtol=1

.control
set noaskquit
set num_threads = 1

* every node starts at 0 V, as at power-up. On the 10 us ramp the two release voltages lie 1 us
* apart against a 30 ms delay, so that ramp runs with the later one only. On the 10 ms ramp they lie
* 1.2 ms apart, and at commit c121cfe they gave the same gain and settling to the last printed digit,
* and MP13 within 0.11 nA, at every corner from both rails, so that ramp runs with the earlier one only.
foreach ramp_time 10u 10m
  if $ramp_time < 1m
    set releases = ( 1.61 )
  else
    set releases = ( 1.40 )
  end
  foreach start_rail 0 1
    foreach release_v $releases
      alterparam ramp = $ramp_time
      alterparam rail = $start_rail
      alterparam release = $release_v
      reset
      save all @m.xdut.xmpv.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmnv.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmp13.msky130_fd_pr__pfet_01v8[id]
      tran 10u 225m 0 100u uic
      echo "case: ramp $ramp_time s, start rail $start_rail, release at $release_v V"
      let t_ramp = v(at_ramp)[0]
      let t_rst = v(at_rst)[0]
      let t_tone = v(at_tone)[0]
      let t_stop = v(at_stop)[0]
      let t_last = time[length(time) - 1]
      if t_last < t_stop
        echo "the run ends before the tone's second period"
        quit 1
      end

      * settling: the last time either output is outside the band about vcm before the tone
      let off_p = abs(v(outp) - v(vcm))
      let off_n = abs(v(outn) - v(vcm))
      let off = (off_p + off_n + abs(off_p - off_n)) / 2
      let outside = (off gt v(at_band)) * (time ge t_ramp) * (time le t_tone)
      let settled = vecmax(time * outside)
      let settle = 1000 * (settled - t_ramp)
      if settle < 0
        let settle = 0
      end
      echo "settle_ms = $&settle"

      * gain of the tone over its second period, from the parts in phase and in quadrature
      let period_start = t_tone + (t_stop - t_tone) / 2
      let out_diff = v(outp) - v(outn)
      let in_diff = v(inp) - v(inn)
      let out_sin = out_diff * v(tone_sin)
      let out_cos = out_diff * v(tone_cos)
      let in_sin = in_diff * v(tone_sin)
      let in_cos = in_diff * v(tone_cos)
      meas tran sum_os integ out_sin from = $&period_start to = $&t_stop
      meas tran sum_oc integ out_cos from = $&period_start to = $&t_stop
      meas tran sum_is integ in_sin from = $&period_start to = $&t_stop
      meas tran sum_ic integ in_cos from = $&period_start to = $&t_stop
      let gain = 20 * log10(sqrt(sum_os^2 + sum_oc^2) / sqrt(sum_is^2 + sum_ic^2))
      let polarity = sum_os * sum_is / abs(sum_os * sum_is)
      echo "gain_db = $&gain"
      echo "tone_polarity = $&polarity"

      * vcm while reset holds, from the supply's final value to rst's release
      meas tran vcm_final find v(vcm) at = $&t_tone
      let during = (time ge t_ramp) * (time le t_rst)
      let excursion = 1000 * vecmax(abs(v(vcm) - vcm_final) * during)
      * ngspice gives a pfet's id as the current out of its drain, an nfet's as the current into it
      let drawn = @m.xdut.xmpv.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xmnv.msky130_fd_pr__nfet_01v8[id]
      let drawn_na = 1e9 * vecmax(abs(drawn) * during)
      meas tran vcm_release find v(vcm) at = $&t_rst
      let release_error = 1000 * (vcm_release - vcm_final)
      echo "vcm_excursion_mv = $&excursion"
      echo "vcm_drawn_na = $&drawn_na"
      echo "vcm_release_error_mv = $&release_error"

      * after release: each quasi-floating gate against the replica level, and MP13's current
      meas tran qp_before find v(xdut.qp) at = $&t_tone
      meas tran qn_before find v(xdut.qn) at = $&t_tone
      meas tran rq_before find v(xdut.rq) at = $&t_tone
      let mp13_id = @m.xdut.xmp13.msky130_fd_pr__pfet_01v8[id]
      meas tran mp13_before find mp13_id at = $&t_tone
      let qp_offset = 1000 * (qp_before - rq_before)
      let qn_offset = 1000 * (qn_before - rq_before)
      let mp13 = 1e9 * abs(mp13_before)
      echo "start_qp_offset_mv = $&qp_offset"
      echo "start_qn_offset_mv = $&qn_offset"
      echo "start_mp13_na = $&mp13"
      destroy all
    end
  end
end
quit 0
.endc
.end
