* Bisection of the offset benches. The including deck sets tsae, drives the
* split dv from its two data inputs, fires sae at tsae, and loads dout and dout_n.
*
* In an included file ngspice takes a blank and a dollar sign as the start of a comment,
* even inside .control, so every expansion below is quoted or follows an equals sign.
* Semicolons start comments too, in ngspice and in signoff, and must not appear.

.param dv=0
.csparam rail={vdd}
.csparam tsae={tsae}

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
  tran 10p 2.2n

  * decision 1.5 ns after sae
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
