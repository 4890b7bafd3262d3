* ==============================================================================
* flip_search.ctl
* Injection at which a read-out flips, by certified secant
* ==============================================================================

* The bench gives: csparams vdd, t_rel t_step t_max t_free t_early0 t_early1, the vectors t_late0
* t_late1 t_probe t_read (set for its corner), the counts bracket_na max_doublings max_probes
* max_walks, the injections half_width_na min_spacing_na late_step_na settle_na, the fractions
* early_frac late_frac resolved_frac, and the variables readnode (the response, high is 1),
* splitnode (positive favours 1) and injectors.

.control
* ---- Search state ------------------------------------------------------------

* State vectors live in the const plot, so that every tran plot can be destroyed after its read.
setplot const
let lo_na = -bracket_na
let hi_na = bracket_na
let edge_na = bracket_na
let r_lo = 0
let phase = 0
let doublings = 0
let probes = 0
let walks = 0
let runs = 0
let done = 0
let found = 0
let broken = 0

* the two usable points of each growth nearest the flip: 2 the nearer, 1 the other
let n_early = 0
let xe1 = 0
let ge1 = 0
let xe2 = 0
let ge2 = 0
let n_late = 0
let xl1 = 0
let gl1 = 0
let xl2 = 0
let gl2 = 0
let next_na = 0
let by_late = 0

* certifying pair and the walk
let c_lo = 0
let c_hi = 0
let step_na = 2 * half_width_na

* Times out of order would measure nothing, so the search does not start.
let in_order = (t_early0 gt t_rel) * (t_early1 gt t_early0) * (t_late0 ge t_early1)
let in_order = in_order * (t_late1 gt t_late0) * (t_probe ge t_late1) * (t_read gt t_probe)
if in_order = 0
  echo search: the growth, probe and read times are not in order
  let done = 1
end

* phase 0 low end, 1 high end, 2 probe, 3 and 4 the certifying pair, 5 walk down, 6 walk up,
* 7 halve the pair
let n_max = 2 * (max_doublings + 1) + max_probes + 2 + 2 * (max_walks + 1)
repeat $&n_max
  if done = 0
    * ---- Injection of this run ------------------------------------------------
    let was = phase
    let i_na = lo_na
    if was = 1
      let i_na = hi_na
    end
    if was = 2
      let i_na = next_na
    end
    if was = 3
      let i_na = c_lo
    end
    if was = 4
      let i_na = c_hi
    end
    if was = 5
      let i_na = c_lo
    end
    if was = 6
      let i_na = c_hi
    end
    if was = 7
      let i_na = (c_lo + c_hi) / 2
    end
    foreach src $injectors
      alter @$src[dc] = i_na * 1e-9
    end

    * ---- One first power-up ---------------------------------------------------
    * Ends stop at t_probe and go on to the read only if the split has not resolved; probes
    * stop after t_late1; certifying reads run to t_read.
    let runs = runs + 1
    let growth = was lt 3
    let t_stop = t_read + t_step
    if was = 2
      let t_stop = t_late1 + t_step
    end
    if was lt 2
      stop when time > $&t_probe
    end
    tran $&t_step $&t_stop 0 $&t_free uic
    let split_e0 = 0
    let split_e1 = 0
    let split_l0 = 0
    let split_l1 = 0
    let split_end = 0
    if growth = 1
      meas tran split_e0 find v($splitnode) at=$&t_early0
      meas tran split_e1 find v($splitnode) at=$&t_early1
      meas tran split_l0 find v($splitnode) at=$&t_late0
      meas tran split_l1 find v($splitnode) at=$&t_late1
    end
    if was lt 2
      meas tran split_end find v($splitnode) at=$&t_probe
    end
    let resolved = abs(split_end) ge (resolved_frac * vdd)
    set s_resolved = "$&resolved"
    if was lt 2
      delete all
      if resolved = 0
        resume
      end
    end
    let v_read = 0
    if was ge 3
      meas tran v_read find v($readnode) at=$&t_read
    end
    if was lt 2
      if resolved = 0
        meas tran v_read find v($readnode) at=$&t_read
      end
    end

    * largest step after release
    let n_time = length(time)
    let late_steps = (time[1,$&n_time - 1] - time[0,$&n_time - 2]) * (time[1,$&n_time - 1] gt t_rel)
    let step_max = vecmax(late_steps)

    * carry the figures into the const plot
    set s_step = "$&step_max"
    set s_e0 = "$&split_e0"
    set s_e1 = "$&split_e1"
    set s_l0 = "$&split_l0"
    set s_l1 = "$&split_l1"
    set s_end = "$&split_end"
    set s_read = "$&v_read"
    set tran_plot = $curplot
    setplot const
    destroy $tran_plot
    let split_e1 = $s_e1
    let split_l1 = $s_l1
    let split_end = $s_end
    let g_early = $s_e1 - $s_e0
    let g_late = $s_l1 - $s_l0
    let v_read = $s_read
    let resolved = $s_resolved
    if $s_step > (1.001 * t_max)
      echo search: a step after release of $s_step s exceeds t_max
      let broken = 1
      let done = 1
    end

    * response: the read, an end's resolved split, or for a probe the sign of its late growth,
    * or of its split where that is past the linear range
    let resp = v_read gt (vdd / 2)
    if was lt 2
      if resolved = 1
        let resp = split_end gt 0
      end
    end
    if was = 2
      let resp = g_late gt 0
      if abs(split_l1) > (late_frac * vdd)
        let resp = split_l1 gt 0
      end
    end

    * The end, probe and read lines are parsed by the tests, so keep their form.
    if was lt 2
      echo end i_na = $&i_na resp = $&resp resolved = $&resolved
    end
    if was = 2
      echo probe i_na = $&i_na early = $&g_early late = $&g_late split = $&split_l1
    end
    if was ge 3
      echo read i_na = $&i_na resp = $&resp v_read = $&v_read
    end

    * ---- Usable growth, kept when nearer the flip ------------------------------
    if growth = 1
      if abs(split_e1) le (early_frac * vdd)
        let placed = 0
        if n_early = 0
          let placed = 1
        else
          if abs(g_early) < abs(ge2)
            let placed = 1
          end
        end
        if placed = 1
          let xe1 = xe2
          let ge1 = ge2
          let xe2 = i_na
          let ge2 = g_early
        else
          if n_early = 1
            let placed = 1
          else
            if abs(g_early) < abs(ge1)
              let placed = 1
            end
          end
          if placed = 1
            let xe1 = i_na
            let ge1 = g_early
          end
        end
        let n_early = n_early + 1
      end
      if abs(split_l1) le (late_frac * vdd)
        let placed = 0
        if n_late = 0
          let placed = 1
        else
          if abs(g_late) < abs(gl2)
            let placed = 1
          end
        end
        if placed = 1
          let xl1 = xl2
          let gl1 = gl2
          let xl2 = i_na
          let gl2 = g_late
        else
          if n_late = 1
            let placed = 1
          else
            if abs(g_late) < abs(gl1)
              let placed = 1
            end
          end
          if placed = 1
            let xl1 = i_na
            let gl1 = g_late
          end
        end
        let n_late = n_late + 1
      end
    end

    * ---- Next probe ------------------------------------------------------------
    * late secant, else early secant inside the bracket, else the bracket's middle
    if growth = 1
      if was = 2
        if resp = 1
          let hi_na = i_na
        else
          let lo_na = i_na
        end
      end
      let next_na = (lo_na + hi_na) / 2
      let by_late = 0
      if n_early >= 2
        if ge2 <> ge1
          let next_na = xe2 - ge2 * (xe2 - xe1) / (ge2 - ge1)
        end
      end
      if next_na <= lo_na
        let next_na = (lo_na + hi_na) / 2
      end
      if next_na >= hi_na
        let next_na = (lo_na + hi_na) / 2
      end
      if n_late >= 2
        if gl2 <> gl1
          let late_na = xl2 - gl2 * (xl2 - xl1) / (gl2 - gl1)
          if abs(late_na) < edge_na
            let next_na = late_na
            let by_late = 1
          end
        end
      end

      * A lone late point gives the side of the flip. The next probe goes that way, by the early
      * estimate's distance but at least min_spacing_na, since a nearer one gives a secant of noise,
      * and at most late_step_na, since the early growth's zero may lie off the flip.
      if n_late = 1
        let distance = abs(next_na - xl2)
        if distance < min_spacing_na
          let distance = min_spacing_na
        end
        if distance > late_step_na
          let distance = late_step_na
        end
        let next_na = xl2 - distance
        if gl2 < 0
          let next_na = xl2 + distance
        end
      end
    end

    * ---- Next phase -----------------------------------------------------------
    * walk away from the estimate with a doubling step, then halve the pair to its width
    if was = 7
      let mid_na = (c_lo + c_hi) / 2
      if resp = 1
        let c_hi = mid_na
      else
        let c_lo = mid_na
      end
    end
    if was = 6
      if resp = 1
        let phase = 7
      else
        let c_lo = c_hi
        let step_na = 2 * step_na
        let c_hi = c_hi + step_na
        let walks = walks + 1
      end
    end
    if was = 5
      if resp = 0
        let phase = 7
      else
        let c_hi = c_lo
        let step_na = 2 * step_na
        let c_lo = c_lo - step_na
        let walks = walks + 1
      end
    end
    if phase = 7
      if (c_hi - c_lo) le (2.001 * half_width_na)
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
    if was = 4
      let phase = 9
      if r_lo = 0
        if resp = 1
          let found = 1
          let done = 1
        else
          let phase = 6
          let c_lo = c_hi
          let c_hi = c_hi + step_na
        end
      else
        if resp = 0
          echo search: the response falls with Ioff
          let done = 1
        else
          let phase = 5
          let c_hi = c_lo
          let c_lo = c_lo - step_na
        end
      end
    end
    if was = 3
      let r_lo = resp
      let phase = 4
    end

    * probes end when a late secant has settled, or at their count
    if was = 2
      let probes = probes + 1
      let certify = probes ge max_probes
      if by_late = 1
        if abs(next_na - i_na) le settle_na
          let certify = 1
        end
      end
      if certify = 1
        let phase = 3
        let c_lo = next_na - half_width_na
        let c_hi = next_na + half_width_na
      end
    end

    * both ends probed
    if was = 1
      let phase = 2
      if r_lo = 1
        * A response that falls with Ioff ends the search, because it must rise (design review DR6).
        if resp = 0
          echo search: the response falls with Ioff
          let done = 1
        end
      end

      * ends agree, double the bracket or stop
      if resp = r_lo
        let phase = 0
        if doublings >= max_doublings
          echo search: no flip in the bracket
          let done = 1
        else
          let lo_na = 2 * lo_na
          let hi_na = 2 * hi_na
          let edge_na = 2 * edge_na
          let doublings = doublings + 1
        end
      end
    end
    if was = 0
      let r_lo = resp
      let phase = 1
    end
  end
end

* ---- Flip point and the die's offset --------------------------------------------
* The offset is minus the flip; without a certified rising flip there is no figure.
let found = found * (1 - broken)
if found = 1
  let flip_na = (c_lo + c_hi) / 2
  let offset_na = -flip_na
  let abs_offset_na = abs(offset_na)
  let resolution_na = c_hi - c_lo
  print flip_na offset_na abs_offset_na resolution_na runs
else
  echo search: no offset
  print lo_na hi_na runs
end
.endc
