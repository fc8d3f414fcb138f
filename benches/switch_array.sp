* switch_array on-resistance and terminal capacitances at 1.5 GHz
.param rgate = 8k

xdut d g s b switch_array
Vdrain d 0 dc 0 ac 0
Vsource s 0 dc 0 ac 0
Vbulk b 0 dc 0
Vgate gate_drive 0 dc 1.2
Rgate gate_drive g {rgate}

.control
set num_threads=1
let omega = 2 * pi * 1.5e9

* on-resistance
alter Vdrain dc = 0.01
op
let ron = 0.01 / (-i(vdrain))
echo ron_ohm = $&ron
alter Vdrain dc = 0

* terminal admittances, gate on then off
* Each terminal is driven alone with the other at AC ground, and Y is the
* current into the switch per volt. Driving both together gives the sum of all
* four terms, which is carried between the two runs as a shell variable.
foreach vgate 1.2 0
  alter Vgate dc = $vgate
  if $vgate > 0.6
    set state = on
  else
    set state = off
  end

  alter @Vdrain[acmag] = 1
  alter @Vsource[acmag] = 0
  ac lin 1 1.5e9 1.5e9
  let c_drain = 1e15 * imag(-i(vdrain)) / omega
  let c_drain_source = 1e15 * imag(i(vsource)) / omega
  let c_drain_driven = 1e15 * imag(-i(vdrain) - i(vsource)) / omega
  set drain_driven = "$&c_drain_driven"
  echo c_drain_{$state}_ff = $&c_drain
  echo c_drain_source_{$state}_ff = $&c_drain_source

  alter @Vdrain[acmag] = 0
  alter @Vsource[acmag] = 1
  ac lin 1 1.5e9 1.5e9
  let c_source = 1e15 * imag(-i(vsource)) / omega
  let c_terminals = $drain_driven + 1e15 * imag(-i(vsource) - i(vdrain)) / omega
  alter @Vsource[acmag] = 0

  echo c_source_{$state}_ff = $&c_source
  echo c_terminals_{$state}_ff = $&c_terminals
end
.endc
.end
