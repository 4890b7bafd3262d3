* ==============================================================================
* bisect.ctl
* Injection at which a read-out flips, by bisection
* ==============================================================================

.control
* search state
* State vectors live in the const plot, so that every tran plot can be destroyed after its read.
setplot const
let lo_na = -bracket_na
let hi_na = bracket_na
let r_lo = 0
let r_hi = 0
let phase = 0
let doublings = 0
let steps = 0
let done = 0
let found = 0

* evaluation bound, ends and bisection
let n_max = 2 * (max_doublings + 1) + bisect_steps

* phase 0 low end, 1 high end, 2 bisection
repeat $&n_max
  if done = 0
    * injection for this step
    let i_na = lo_na
    if phase = 1
      let i_na = hi_na
    end
    if phase = 2
      let i_na = (lo_na + hi_na) / 2
    end
    foreach src $injectors
      alter @$src[dc] = i_na * 1e-9
    end

    * first power-up, read against vdd/2
    tran $&t_step $&t_stop 0 $&t_max uic
    meas tran v_read find v($readnode) at=$&t_read
    let r_now = v_read gt (vdd / 2)

    * carry the response into the const plot
    set r_now = "$&r_now"
    set tran_plot = $curplot
    setplot const
    destroy $tran_plot
    let resp = $r_now

    * The step and flip_na lines are parsed by run_probes.flip_na, so keep their form.
    echo step i_na = $&i_na resp = $&resp

    * bisection step
    let was = phase
    if was = 2
      if resp = r_lo
        let lo_na = i_na
      else
        let hi_na = i_na
      end
      let steps = steps + 1
      if steps >= bisect_steps
        let done = 1
        let found = 1
      end
    end

    * both ends probed
    if was = 1
      let r_hi = resp
      let phase = 2
      if r_lo = 1
        * A response that falls with Ioff ends the search, because it must rise (design review DR6).
        if r_hi = 0
          echo bisect: the response falls with Ioff
          let phase = 0
          let done = 1
        end
      end

      * ends agree, double the bracket or stop
      if r_hi = r_lo
        let phase = 0
        if doublings >= max_doublings
          let done = 1
        else
          let lo_na = 2 * lo_na
          let hi_na = 2 * hi_na
          let doublings = doublings + 1
        end
      end
    end

    * low end probed
    if was = 0
      let r_lo = resp
      let phase = 1
    end
  end
end

* flip point and the die's offset, which is minus the flip, or no figure without a rising flip
if found = 1
  let flip_na = (lo_na + hi_na) / 2
  let offset_na = -flip_na
  let abs_offset_na = abs(offset_na)
  let resolution_na = hi_na - lo_na
  print flip_na offset_na abs_offset_na resolution_na r_lo
else
  echo bisect: no flip in the bracket
  print lo_na hi_na r_lo r_hi
end
.endc
