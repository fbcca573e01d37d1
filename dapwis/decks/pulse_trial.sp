      * INPUT PULSE
      * Below the ramp time the pulse is a triangle with the same slopes, peaking at (1 + w / r) / 2
      * of the swing; w is then the signed width of its extended edges at 50%. At w = -r it is flat.
      if w le -ramp
        let t3 = t0 + 1
        alter @vin[pwl] = [ 0 {{rest}} {$&t0}p {{rest}} {$&t3}p {{rest}} ]
      else
      if w lt ramp
        let tpeak = t0 + (ramp + w) / 2
        let vpeak = {{rest}} + ({{active}} - {{rest}}) * (ramp + w) / (2 * ramp)
        let t3 = t0 + ramp + w
        alter @vin[pwl] = [ 0 {{rest}} {$&t0}p {{rest}} {$&tpeak}p $&vpeak {$&t3}p {{rest}} ]
      else
        let t1 = t0 + ramp
        let t2 = t0 + w
        let t3 = t2 + ramp
        alter @vin[pwl] = [ 0 {{rest}} {$&t0}p {{rest}} {$&t1}p {{active}} {$&t2}p {{active}} {$&t3}p {{rest}} ]
      end
      end
      let tstop = t3 + settle
      tran {$&tstep}p {$&tstop}p

      * A transient can stop early on a PWL corner (timestep too small); retry it once with another step.
      let reached = time[length(time) - 1] * 1e12
      if reached lt tstop * 0.9999
        tran {$&tretry}p {$&tstop}p
        let reached = time[length(time) - 1] * 1e12
      end

      * OUTCOME
      let extreme = {{extreme}}(v({{out}}))
      let margin = {{sign}} * (extreme - {{vth_out}})
      let vend = v({{out}})[length(v({{out}})) - 1]
      let away = abs(vend - {{out_rest}})
      let width = 0
      if margin gt 0
        if away lt {{return_band}}
          meas tran tfirst when v({{out}})={{vth_out}} cross=1
          meas tran tsecond when v({{out}})={{vth_out}} cross=2
          let width = (tsecond - tfirst) * 1e12
        end
      end
