# Input switch: internal node above the supply

In scratch transient runs of the input switch at each corner (no project bench holds them), the bootstrap's control node (`ctl`) overshoots vddd by 2 to 2.5 %
as the switch opens, up to 2.02 V at ff_cold (1.98 V supply), and the cascode M9 sees up to 1.92 V
from drain to source at ss_cold.

Cause: not analysed yet. The overshoot appears at the opening edge, when the boost capacitor is
switched off the gate.

Not fixed yet, and not checked against the kit's reliability rules. The bootstrap is to be
revisited with the corner work.

The cell has since been reworked: its gate is pulled down into the clock line itself, which also
precharges it as the clock rises (comments in the cell). benches/stress.sp now gives every
device's voltages, though it is not a bench of the configuration yet (device_voltage in
signoff/pending). On the reworked cell ctl peaks at the closing edge, not the opening one: in a
scratch transient at ff_cold with the input at 1.275 V it reached 2.018 V about 0.1 ns after ph1
began to rise, while M8 still tied it to the top plate and the top plate rose past vddd. M9 saw up
to 1.976 V from drain to source at ss_cold in the stress bench, and has since been widened. The
figures are in the input-switch stress note.
