Model bench and the sw_core netlist
===================================

1. Failure
----------

With sw_core listed as a cell of signoff/gemthrow.toml beside the two arms,
the model's core deck stopped in ngspice with "Mismatch: 1 formal but 0
actual params" on the arm instances, and then with undefined wfet and
swx_nrds parameters.

2. Cause
--------

signoff writes each listed cell with the subcircuits under it, so the
netlist held sw_series_arm and sw_shunt_arm twice. The arms carry their
width as a .param inside the subcircuit, and ngspice mishandles that
parameter when the subcircuit is defined a second time. sparams and
compression instantiate standalone arms next to the core, so listing the
core's schematic as a cell would stop them in the same way.

3. Fix
------

sw_core is not a cell of the configuration while its schematic is
simulated. The model bench lists the arms, and takes spice/sw_core.spice
over them only when the netlist that signoff supplies holds no sw_core.
When sw_core becomes a cell with its own extracted view, it joins the
bench's cell list and the model takes that netlist's sw_core.
