* common_mode_kick: the common-mode loop's answer to the kick, on linearized cm1 to cm<ncells>
.control
* The phase edges move every common mode each clock. Before the packet the loop repeats itself
* every clock, so clock 24 stands in for clock 25 without the kick, and the difference is the
* common-mode loop's own response. Clock 23 against clock 24 gives the floor of this comparison.
* The caller linearizes cm1 to cm<ncells> before sourcing this script, because source loads the
* script as a new circuit and linearize would then lose the transient's step.
* The comparison ends 24 ns into the kicked clock, before ph1 falls at every corner.
let dt = time[1] - time[0]
let kicked_from = floor(tkick/dt + 0.5)
let span = floor((floor(tkick/50n)*50n + 24n - tkick)/dt + 0.5)
let settled = floor(2n/dt + 0.5)
let period = floor(50n/dt + 0.5)
let kicked_to = kicked_from + span
let before_from = kicked_from - period
let before_to = kicked_to - period
let early_from = before_from - period
let early_to = before_to - period
let cmo = vector($ncells)*0
let worst_floor = 0
let c = 1
while c le $ncells
  let cmv = cm$&c
  let kicked = cmv[$&kicked_from,$&kicked_to] - cmv[$&before_from,$&before_to]
  let drift = cmv[$&before_from,$&before_to] - cmv[$&early_from,$&early_to]
  let fin = kicked[$&span]
  let kick = vecmax(kicked) - fin
  let under = fin - vecmin(kicked[$&settled,$&span])
  if kick gt 0.005
    let cmo[c - 1] = (under + abs(under))/(2*kick)
  end
  if vecmax(abs(drift)) gt worst_floor
    let worst_floor = vecmax(abs(drift))
  end
  let cmk = 1000*kick
  let cmp = 100*cmo[c - 1]
  echo "cell $&c common mode: kick $&cmk mV, overshoot $&cmp %"
  let c = c + 1
end
let floor_mv = 1000*worst_floor
echo "clock-to-clock common-mode difference before the kick $&floor_mv mV at most"
.endc
