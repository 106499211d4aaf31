# Input switch: internal node above the supply

In scratch transient runs of the input switch at each corner (no project bench holds them), the bootstrap's control node (`ctl`) overshoots vddd by 2 to 2.5 %
as the switch opens, up to 2.02 V at ff_cold (1.98 V supply), and the cascode M9 sees up to 1.92 V
from drain to source at ss_cold.

Cause: not analysed yet. The overshoot appears at the opening edge, when the boost capacitor is
switched off the gate.

Not fixed yet, and not checked against the kit's reliability rules. The bootstrap is to be
revisited with the corner work.

The cell has since been reworked: its gate is pulled down into the clock line itself, which also
precharges it as the clock rises (comments in the cell). The bench that would show whether every
device now stays within 1.98 V is not in the configuration yet (device_voltage in signoff/pending).
