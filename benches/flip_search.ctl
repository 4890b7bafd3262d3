* ==============================================================================
* flip_search.ctl
* Injection at which a read-out flips, by certified secant
* ==============================================================================

.control
* ---- Search state ------------------------------------------------------------

* State vectors live in the const plot, so that every tran plot can be destroyed after its read.
setplot const
let low_na = -bracket_na
let high_na = bracket_na
let edge_na = bracket_na
let low_response = 0
let phase = 0
let doublings = 0
let probes = 0
let walks = 0
let runs = 0
let done = 0
let found = 0
let broken = 0

* two usable points of each growth nearest the flip
let early_count = 0
let early_far_na = 0
let early_far_growth = 0
let early_near_na = 0
let early_near_growth = 0
let late_count = 0
let late_far_na = 0
let late_far_growth = 0
let late_near_na = 0
let late_near_growth = 0
let next_na = 0
let by_late = 0

* certifying pair and the walk
let pair_low_na = 0
let pair_high_na = 0
let step_na = 2 * half_width_na

* Times out of order would measure nothing, so the search does not start.
let in_order = (t_early0 gt t_rel) * (t_early1 gt t_early0) * (t_late0 ge t_early1)
let in_order = in_order * (t_late1 gt t_late0) * (t_probe ge t_late1) * (t_read gt t_probe)
if in_order = 0
  echo "search: the growth, probe and read times are not in order"
  let done = 1
end

* phase 0 low end, 1 high end, 2 probe, 3 and 4 the certifying pair, 5 walk down, 6 walk up,
* 7 halve the pair, 9 ended
* the longest path: every doubling, every probe, the pair, every walk and the halving back
let run_bound = 2 * (max_doublings + 1) + max_probes + 2 + 2 * max_walks + 1
repeat $&run_bound
  if done = 0
    * ---- Injection of this run ------------------------------------------------
    let run_phase = phase
    let i_na = low_na
    if run_phase = 1
      let i_na = high_na
    end
    if run_phase = 2
      let i_na = next_na
    end
    if run_phase = 3
      let i_na = pair_low_na
    end
    if run_phase = 4
      let i_na = pair_high_na
    end
    if run_phase = 5
      let i_na = pair_low_na
    end
    if run_phase = 6
      let i_na = pair_high_na
    end
    if run_phase = 7
      let i_na = (pair_low_na + pair_high_na) / 2
    end
    foreach src $injectors
      alter @$src[dc] = i_na * 1e-9
    end

    * ---- One first power-up ---------------------------------------------------
    * Ends stop at t_probe and go on to the read only if the split has not resolved; probes
    * stop after t_late1; certifying reads run to t_read.
    let runs = runs + 1
    let growth = run_phase lt 3
    let t_stop = t_read + t_step
    if run_phase = 2
      let t_stop = t_late1 + t_step
    end
    if run_phase lt 2
      stop when time > $&t_probe
    end
    tran $&t_step $&t_stop 0 $&t_free uic
    let split_early0 = 0
    let split_early1 = 0
    let split_late0 = 0
    let split_late1 = 0
    let split_end = 0
    if growth = 1
      meas tran split_early0 find v($splitnode) at=$&t_early0
      meas tran split_early1 find v($splitnode) at=$&t_early1
      meas tran split_late0 find v($splitnode) at=$&t_late0
      meas tran split_late1 find v($splitnode) at=$&t_late1
    end
    if run_phase lt 2
      meas tran split_end find v($splitnode) at=$&t_probe
    end
    let resolved = abs(split_end) ge (resolved_frac * vdd)
    set text_resolved = "$&resolved"
    if run_phase lt 2
      delete all
      if resolved = 0
        resume
      end
    end
    let v_read = 0
    if run_phase ge 3
      meas tran v_read find v($readnode) at=$&t_read
    end
    if run_phase lt 2
      if resolved = 0
        meas tran v_read find v($readnode) at=$&t_read
      end
    end

    * largest step after release
    let points = length(time)
    let late_steps = (time[1,$&points - 1] - time[0,$&points - 2]) * (time[1,$&points - 1] gt t_rel)
    let step_max = vecmax(late_steps)

    * carry the figures into the const plot
    set text_step = "$&step_max"
    set text_early0 = "$&split_early0"
    set text_early1 = "$&split_early1"
    set text_late0 = "$&split_late0"
    set text_late1 = "$&split_late1"
    set text_end = "$&split_end"
    set text_read = "$&v_read"
    set tran_plot = $curplot
    setplot const
    destroy $tran_plot
    let split_early1 = $text_early1
    let split_late1 = $text_late1
    let split_end = $text_end
    let early_growth = $text_early1 - $text_early0
    let late_growth = $text_late1 - $text_late0
    let v_read = $text_read
    let resolved = $text_resolved
    if $text_step > (1.001 * t_max)
      echo search: a step after release of $text_step s exceeds t_max
      let broken = 1
      let done = 1
    end

    * response: the read, an end's resolved split, or for a probe the sign of its late growth,
    * or of its split where that is past the linear range
    let response = v_read gt (vdd / 2)
    if run_phase lt 2
      if resolved = 1
        let response = split_end gt 0
      end
    end
    if run_phase = 2
      let response = late_growth gt 0
      if abs(split_late1) > (late_frac * vdd)
        let response = split_late1 gt 0
      end
    end

    * The end, probe and read lines are parsed by the tests, so keep their form.
    if run_phase lt 2
      echo end i_na = $&i_na response = $&response resolved = $&resolved
    end
    if run_phase = 2
      echo probe i_na = $&i_na early = $&early_growth late = $&late_growth split = $&split_late1
    end
    if run_phase ge 3
      echo read i_na = $&i_na response = $&response v_read = $&v_read
    end

    * ---- Usable growth, kept when nearer the flip ------------------------------
    if growth = 1
      if abs(split_early1) le (early_frac * vdd)
        let placed = 0
        if early_count = 0
          let placed = 1
        else
          if abs(early_growth) < abs(early_near_growth)
            let placed = 1
          end
        end
        if placed = 1
          let early_far_na = early_near_na
          let early_far_growth = early_near_growth
          let early_near_na = i_na
          let early_near_growth = early_growth
        else
          if early_count = 1
            let placed = 1
          else
            if abs(early_growth) < abs(early_far_growth)
              let placed = 1
            end
          end
          if placed = 1
            let early_far_na = i_na
            let early_far_growth = early_growth
          end
        end
        let early_count = early_count + 1
      end
      if abs(split_late1) le (late_frac * vdd)
        let placed = 0
        if late_count = 0
          let placed = 1
        else
          if abs(late_growth) < abs(late_near_growth)
            let placed = 1
          end
        end
        if placed = 1
          let late_far_na = late_near_na
          let late_far_growth = late_near_growth
          let late_near_na = i_na
          let late_near_growth = late_growth
        else
          if late_count = 1
            let placed = 1
          else
            if abs(late_growth) < abs(late_far_growth)
              let placed = 1
            end
          end
          if placed = 1
            let late_far_na = i_na
            let late_far_growth = late_growth
          end
        end
        let late_count = late_count + 1
      end
    end

    * ---- Next probe ------------------------------------------------------------
    * late secant, else early secant inside the bracket, else the bracket's middle
    if growth = 1
      if run_phase = 2
        if response = 1
          let high_na = i_na
        else
          let low_na = i_na
        end
      end
      let next_na = (low_na + high_na) / 2
      let by_late = 0
      if early_count >= 2
        if early_near_growth <> early_far_growth
          let early_run = early_near_na - early_far_na
          let early_rise = early_near_growth - early_far_growth
          let next_na = early_near_na - early_near_growth * early_run / early_rise
        end
      end
      if next_na <= low_na
        let next_na = (low_na + high_na) / 2
      end
      if next_na >= high_na
        let next_na = (low_na + high_na) / 2
      end
      if late_count >= 2
        if late_near_growth <> late_far_growth
          let late_run = late_near_na - late_far_na
          let late_rise = late_near_growth - late_far_growth
          let late_zero_na = late_near_na - late_near_growth * late_run / late_rise
          if abs(late_zero_na) < edge_na
            let next_na = late_zero_na
            let by_late = 1
          end
        end
      end

      * A lone late point gives the side of the flip. The next probe goes that way, by the early
      * estimate's distance but at least min_spacing_na, since a nearer one gives a secant of noise,
      * and at most late_step_na, since the early growth's zero may lie off the flip.
      if late_count = 1
        let distance = abs(next_na - late_near_na)
        if distance < min_spacing_na
          let distance = min_spacing_na
        end
        if distance > late_step_na
          let distance = late_step_na
        end
        let next_na = late_near_na - distance
        if late_near_growth < 0
          let next_na = late_near_na + distance
        end
      end
    end

    * ---- Next phase -----------------------------------------------------------
    * walk away from the estimate with a doubling step, then halve the pair to its width
    if run_phase = 7
      let middle_na = (pair_low_na + pair_high_na) / 2
      if response = 1
        let pair_high_na = middle_na
      else
        let pair_low_na = middle_na
      end
    end
    if run_phase = 6
      if response = 1
        let phase = 7
      else
        let pair_low_na = pair_high_na
        let step_na = 2 * step_na
        let pair_high_na = pair_high_na + step_na
        let walks = walks + 1
      end
    end
    if run_phase = 5
      if response = 0
        let phase = 7
      else
        let pair_high_na = pair_low_na
        let step_na = 2 * step_na
        let pair_low_na = pair_low_na - step_na
        let walks = walks + 1
      end
    end
    if phase = 7
      if (pair_high_na - pair_low_na) le (2.001 * half_width_na)
        let found = 1
        let done = 1
      end
    end
    if walks > max_walks
      if done = 0
        echo search: no flip near the estimate
        let done = 1
      end
    end

    * certifying pair, one each side of the estimate
    if run_phase = 4
      let phase = 9
      if low_response = 0
        if response = 1
          let found = 1
          let done = 1
        else
          let phase = 6
          let pair_low_na = pair_high_na
          let pair_high_na = pair_high_na + step_na
        end
      else
        if response = 0
          echo search: the response falls with Ioff
          let done = 1
        else
          let phase = 5
          let pair_high_na = pair_low_na
          let pair_low_na = pair_low_na - step_na
        end
      end
    end
    if run_phase = 3
      let low_response = response
      let phase = 4
    end

    * probes end when a late secant has settled, or at their count
    if run_phase = 2
      let probes = probes + 1
      let certify = probes ge max_probes
      if by_late = 1
        if abs(next_na - i_na) le settle_na
          let certify = 1
        end
      end
      if certify = 1
        let phase = 3
        let pair_low_na = next_na - half_width_na
        let pair_high_na = next_na + half_width_na
      end
    end

    * both ends probed
    if run_phase = 1
      let phase = 2
      if low_response = 1
        * A response that falls with Ioff ends the search, because it must rise.
        if response = 0
          echo search: the response falls with Ioff
          let done = 1
        end
      end

      * ends agree, double the bracket or stop
      if response = low_response
        let phase = 0
        if doublings >= max_doublings
          echo search: no flip in the bracket
          let done = 1
        else
          let low_na = 2 * low_na
          let high_na = 2 * high_na
          let edge_na = 2 * edge_na
          let doublings = doublings + 1
        end
      end
    end
    if run_phase = 0
      let low_response = response
      let phase = 1
    end
  end
end

* ---- Flip point and the die's offset --------------------------------------------
* The offset is minus the flip; without a certified rising flip there is no figure.
let found = found * (1 - broken)
if found = 1
  let flip_na = (pair_low_na + pair_high_na) / 2
  let offset_na = -flip_na
  let abs_offset_na = abs(offset_na)
  let resolution_na = pair_high_na - pair_low_na
  print flip_na offset_na abs_offset_na resolution_na runs
else
  echo search: no offset
  print low_na high_na runs
end
.endc
