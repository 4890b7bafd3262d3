* bisect.ctl: find the injection at which a bench's read-out flips.
* Included by the offset decks after their netlist. Each evaluation is one
* first power-up: tran from 0 V with uic, release, read v($readnode) at t_read
* against vdd/2 (1 above, 0 below).
* The deck supplies, with .csparam: vdd, bracket_na, max_doublings,
* bisect_steps, t_step, t_stop, t_max, t_read; and, with set: readnode and
* injectors (the current sources that carry the injection, all set equal).
* Order: probe both ends of [-bracket_na, +bracket_na]; while they give the
* same response, double the bracket (at most max_doublings times); if they
* still agree, or the response falls with Ioff, print "offset_na = none";
* else bisect bisect_steps times. The log is judged by run_probes.offset_na,
* which refuses a failed measure, an error or a step without a response.
* Every loop is bounded by a count. State vectors live in the const plot.
.control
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
let n_max = 2 * (max_doublings + 1) + bisect_steps
repeat $&n_max
  if done = 0
    * which injection this evaluation uses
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
    tran $&t_step $&t_stop 0 $&t_max uic
    meas tran v_read find v($readnode) at=$&t_read
    let r_now = v_read gt (vdd / 2)
    set r_now = "$&r_now"
    set tran_plot = $curplot
    setplot const
    destroy $tran_plot
    let resp = $r_now
    echo step i_na = $&i_na resp = $&resp
    * update the bracket or the bisection, by the phase this step was in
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
    if was = 1
      let r_hi = resp
      let phase = 2
      if r_lo = 1
        * the response must rise with Ioff (design review DR6): a falling one ends the search
        if r_hi = 0
          echo bisect: the response falls with Ioff
          let phase = 0
          let done = 1
        end
      end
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
    if was = 0
      let r_lo = resp
      let phase = 1
    end
  end
end
if found = 1
  let offset_na = (lo_na + hi_na) / 2
  let resolution_na = hi_na - lo_na
  print offset_na resolution_na r_lo
else
  echo offset_na = none
  print lo_na hi_na r_lo r_hi
end
.endc
