* Stimulus and bisection of the offset bench. The including deck places the latch as
* xdut on dl dlb sae dout dout_n vdd and ground.
*
* In an included file ngspice takes a blank and a dollar sign as the start of a comment,
* even inside .control, so every expansion below is quoted or follows an equals sign.
* Semicolons start comments too, in ngspice and in signoff, and must not appear.

.param dv=0
.param tpre=1n tsae=1.1n
.csparam rail={vdd}
.csparam tsae={tsae}

vsupply vdd 0 {vdd}

* data lines set through bench switches
vpre pre 0 pwl(0 {vdd} {tpre} {vdd} {tpre + 10p} 0)
vdlset dl_set 0 {vdd}
vdlbset dlb_set 0 {vdd - dv}
sdl dl dl_set pre 0 bench_switch
sdlb dlb dlb_set pre 0 bench_switch
.model bench_switch sw vt={vdd / 2} vh=0 ron=10 roff=1e15
cdl dl 0 17f
cdlb dlb 0 17f

* sense enable and loads
vsae sae 0 pwl(0 0 {tsae} 0 {tsae + 50p} {vdd})
cdout dout 0 10f
cdoutn dout_n 0 10f

.control
let low_mv = -150.15
let high_mv = 150
let bracket_mv = 0.2
let dv_mv = 0
let dv_volts = 0
let decision = 0
let low_decision = 0
let out = 0
let out_n = 0
let early = 0
let step = 0
echo "dv_mv high" > offset_steps.txt

* The lower end lies 0.15 mV further out, so that no midpoint falls on dv = 0. Without
* mismatch the latch is metastable there and would not decide in any read time.
* Steps are the two ends, then the midpoint of the bracket, 40 at most.
while step lt 40
  let dv_mv = (low_mv + high_mv) / 2
  if step eq 0
    let dv_mv = low_mv
  end
  if step eq 1
    let dv_mv = high_mv
  end
  let dv_volts = dv_mv / 1000
  alterparam dv=$&dv_volts
  reset
  tran 5p 4.1n

  * decision 3 ns after sae
  let out = v(dout)[length(time) - 1]
  let out_n = v(dout_n)[length(time) - 1]
  let early = vecmax((v(dout) + v(dout_n)) * (time lt tsae))
  if early gt 0.2 * rail
    echo "Error: an output of the latch is high before sae, at dv =" "$&dv_mv" "mV"
    break
  end
  let decision = -1
  if out gt 0.8 * rail
    if out_n lt 0.2 * rail
      let decision = 1
      echo "$&dv_mv dout" >> offset_steps.txt
    end
  end
  if out lt 0.2 * rail
    if out_n gt 0.8 * rail
      let decision = 0
      echo "$&dv_mv dout_n" >> offset_steps.txt
    end
  end
  if decision lt 0
    echo "Error: the latch did not decide at dv =" "$&dv_mv" "mV (dout" "$&out" "V, dout_n" "$&out_n" "V)"
    break
  end

  * bracket
  if step eq 0
    let low_decision = decision
  end
  if step eq 1
    if decision eq low_decision
      echo "Error: the decision is the same at both ends of the range," "$&low_mv" "mV and" "$&high_mv" "mV"
      break
    end
  end
  if step gt 1
    if decision eq low_decision
      let low_mv = dv_mv
    else
      let high_mv = dv_mv
    end
    if high_mv - low_mv le bracket_mv
      break
    end
  end
  let step = step + 1
end
.endc
