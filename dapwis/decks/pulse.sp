* dapwis pulse bisection {{title}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.option scale=1e-6
.options {{options}}
.temp {{temp}}
{{circuit}}
.control
set noaskquit
* POINTS (times in ps, loads in F)
* A trailing zero keeps a one-point list a vector, which ngspice can index.
compose ramps values {{ramps}} 0
compose loads values {{loads}} 0
compose lowers values {{lowers}} 0
compose uppers values {{uppers}} 0
compose full_lowers values {{full_lowers}} 0
compose full_uppers values {{full_uppers}} 0
compose narrows values {{narrows}} 0
compose halvings values {{halvings}} 0
compose full_halvings values {{full_halvings}} 0
compose finals values {{finals}} 0
compose settles values {{settles}} 0
compose steps values {{steps}} 0
let npoint = {{count}}
let trials = {{trials}}
let t0 = {{start}}
let p = 0
while p lt npoint
  let ramp = ramps[p]
  let load = loads[p]
  let settle = settles[p]
  let tstep = steps[p]
  let tretry = 0.85 * tstep
  alter cload $&load

  * Phase 0 tries the lower end, 1 the upper end, 2 bisects; 3 ends the point.
  * Status 0 measured, 1 flat input passes, 2 upper end never passes, 3 output never returns,
  * 4 transient stopped early, 5 final bracket off the lattice.
  * Every bracket has its ends on a lattice of the point's final width and spans a power of two
  * cells, so each midpoint is on the lattice and the last halving leaves one cell. An end at or
  * below the flat input is simulated as the flat input.
  * A narrow bracket around an expected tmpw slides by its own width while an end lies on the wrong
  * side, at most {{moves}} times, and then falls back to the full bracket. The full bracket keeps
  * the half it moved into and doubles its span instead. Each bracket halves a count fixed before
  * the run.
  let phase = 0
  let status = 0
  let flat = -ramp
  let narrow = narrows[p]
  let final = finals[p]
  let lo = lowers[p]
  let hi = uppers[p]
  let span = hi - lo
  let halving_count = halvings[p]
  let moved = 0
  let known = 0
  let fell = 0
  let doubled = 0
  let halved = 0
  let k = 0
  while k lt trials
    if phase lt 3
      if phase eq 0
        let w = lo
      else
        if phase eq 1
          let w = hi
        else
          let w = (lo + hi) / 2
        end
      end

{{include pulse_trial}}
      echo DAPWIS trial $&p $&phase $&w $&margin $&width $&vend
      set margin_text = "$&margin"
      set away_text = "$&away"
      set reached_text = "$&reached"
      setplot const
      destroy all
      let passed = $margin_text gt 0
      let returned = $away_text lt {{return_band}}
      let complete = $reached_text gt tstop * 0.9999

      * NEXT BRACKET
      let fallback = 0
      if complete eq 0
        let status = 4
        let phase = 3
      end
      if returned eq 0
        let status = 3
        let phase = 3
      end
      if phase lt 3
        if phase eq 0
          if passed
            if narrow and (lo gt flat)
              if moved lt {{moves}}
                let hi = lo
                let known = 1
                let lo = lo - span
                let moved = moved + 1
              else
                let fallback = 1
              end
            else
              let status = 1
              let phase = 3
            end
          else
            * An upper end that passed as the lower end before the move is not tried again.
            if known
              let phase = 2
            else
              let phase = 1
            end
          end
        else
          if phase eq 1
            if passed
              let phase = 2
            else
              if narrow
                if moved lt {{moves}}
                  let lo = hi
                  let hi = hi + span
                  let moved = moved + 1
                else
                  let fallback = 1
                end
              else
                if doubled lt {{doublings}}
                  let lo = hi
                  let span = 2 * span
                  let hi = lo + span
                  let doubled = doubled + 1
                  let halving_count = full_halvings[{{stride}} * p + doubled]
                else
                  let status = 2
                  let phase = 3
                end
              end
            end
          else
            if passed
              let hi = w
            else
              let lo = w
            end
            let halved = halved + 1
            if halved ge halving_count
              let phase = 3
            end
          end
        end
      end

      * FULL BRACKET AFTER THE MOVES
      if fallback
        let narrow = 0
        let known = 0
        let fell = 1
        let lo = full_lowers[p]
        let hi = full_uppers[p]
        let span = hi - lo
        let halving_count = full_halvings[{{stride}} * p]
        let phase = 0
      end
    end
    let k = k + 1
  end

  * A measured point must end in one lattice cell, to a rounding error. This also fails a point
  * that ran out of trials.
  if status eq 0
    if abs(hi - lo - final) gt 0.001 * final
      let status = 5
    end
  end
  echo DAPWIS tmpw $&p $&status $&hi $&lo $&doubled $&halved $&moved $&fell
  let p = p + 1
end
quit
.endc
.end
