*ng_script
* HELD NULL LOOP
* Sourced by the gain, stability, gain-change and model preamp_ac decks when their operating-point
* attempts fail.
* The deck holds the hold capacitor's node at a set voltage from its replica through a source Vpin
* and 1e15 H, which is a short at DC and open for an AC run (6e16 Ohm at 10 Hz), resets, sets its
* own sources, and names START and ACQ in the variables held_start and held_acq. This script moves
* Vpin until it carries no current: the operating point found is then the one without the source,
* and it is the current plot on return.
*
* The search starts at the replica's own voltage, where the trim is at rest: at ff, 3.6 V and
* -40 C the operating point converged there and 30 mV above it, but not 30 mV below it. The null
* loop's negative feedback fixes the sign of the slope: the current falls as the held voltage
* rises. So the search steps away from the replica in the direction that the current's sign gives,
* in growing steps up to 0.3 V (the trim's largest move in 10 samples was 61 mV), until the sign
* changes. It then closes the bracket by regula falsi with the Illinois step. ngspice keeps a let
* vector in the plot that was current, and every op makes a new plot, so the search carries its
* figures in variables.
.control
alter Vpin dc = 0
op
if v(vdda) < 1 | v($held_start) > 0.5*v(vdda) | v($held_acq) > 0.5*v(vdda)
  echo "error: the operating point has not settled the bias"
  quit 1
end
let current = i(vpin)
set x_low = 0
set i_low = "$&current"
set direction = 1
if current < 0
  set direction = -1
end
set found = 0
foreach reach 0.01 0.02 0.05 0.1 0.2 0.3
  let x_try = $direction*$reach
  set x_high = "$&x_try"
  alter Vpin dc = $x_high
  op
  if v(vdda) < 1 | v($held_start) > 0.5*v(vdda) | v($held_acq) > 0.5*v(vdda)
    echo "error: the operating point has not settled the bias"
    quit 1
  end
  let current = i(vpin)
  set i_high = "$&current"
  let bracket = $i_low * $i_high
  if bracket < 0
    set found = 1
    break
  end
  set x_low = $x_high
  set i_low = $i_high
end
if $found = 0
  echo "error: the held loop's current does not change sign within 0.3 V"
  quit 1
end
set found = 0
set side = 0
repeat 40
  let x_next = ($x_low*$i_high - $x_high*$i_low)/($i_high - $i_low)
  set x_new = "$&x_next"
  alter Vpin dc = $x_new
  op
  if v(vdda) < 1 | v($held_start) > 0.5*v(vdda) | v($held_acq) > 0.5*v(vdda)
    echo "error: the operating point has not settled the bias"
    quit 1
  end
  let current = i(vpin)
  set i_new = "$&current"
  let width = abs($x_high - $x_low)
  if abs(current) < 1e-13 | width < 1e-5
    set found = 1
    break
  end
  let same = $i_new * $i_high
  if same > 0
    set x_high = $x_new
    set i_high = $i_new
    if $side = 1
      let half = $i_low/2
      set i_low = "$&half"
    end
    set side = 1
  else
    set x_low = $x_new
    set i_low = $i_new
    if $side = -1
      let half = $i_high/2
      set i_high = "$&half"
    end
    set side = -1
  end
end
if $found = 0
  echo "error: the held loop's current did not reach zero"
  quit 1
end
if v(vdda) < 1 | v($held_start) > 0.5*v(vdda) | v($held_acq) > 0.5*v(vdda)
  echo "error: the operating point has not settled the bias"
  quit 1
end
.endc
