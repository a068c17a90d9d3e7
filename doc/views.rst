xschem symbol and testbench
===========================

The block is handed to xschem users as a hand-drawn symbol,
``views/ldo.sym``. It is a primitive symbol, so xschem writes its netlist
line from the symbol's format alone and never looks for a schematic behind
it. The line instantiates the SPICE subcircuit ``ldo`` of ``cells/ldo.spice``
with the pins in the order of its ``.subckt`` line::

    x1 vin vss vout vsense vref ibias ldo

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - vin
     - inout
     - supply, 3.0 V to 3.6 V
   * - vss
     - inout
     - ground
   * - vout
     - output
     - regulated 1.2 V, 1 mA to 50 mA, with C_out of 1 uF or 4.7 uF to vss
   * - vsense
     - input
     - Kelvin sense of the output, tied to vout at the load
   * - vref
     - input
     - 0.6 V reference
   * - ibias
     - input
     - 2 uA bias current, drawn out of the pin by a current source to vss

The ibias pin is the gate and drain of a PMOS diode to vin, so the bias
source sinks its current to vss, as in ``benches/dc.sp``.

Placing the symbol
------------------

We add ``views/`` to the symbol path and place ``ldo.sym`` like any other
symbol. The kit's ``xschemrc`` appends the environment variable
``XSCHEM_USER_LIBRARY_PATH`` to the path, which is how ``make view-tb``
finds it. The netlist of the design must then include the subcircuits and
the kit's models:

- ``cells/ldo_pass.spice`` and ``cells/ldo.spice``,
- ``cornerMOShv.lib``, ``cornerRES.lib`` and ``cornerCAP.lib`` at the
  corner wanted (mos_tt, res_typ and cap_typ at tt), because the block uses
  sg13_hv_pmos, sg13_hv_nmos, rppd and cap_cmim.

vsense must be wired to vout at the load, not at the pin. ``bin/kilda symbol-check views/ldo.sym cells/ldo.spice``
fails when the symbol's format line does not follow the subcircuit's port
order, and ``make view-tb`` runs it first.

Testbench
---------

``views/ldo_tb.sch`` places the symbol with the following parts:

- vin at 3.3 V, vref at 0.6 V and a 2 uA source from ibias to ground,
- C_out of 1 uF with its ESR (``{cout_esr}`` of ``cells/ldo_params.spice``,
  10 mOhm) to ground,
- a load of 120 Ohm, that is 10 mA at 1.2 V,
- vsense wired to vout at the far end of the output net.

A code block loads the models at tt through the kit's ``MODELS_NGSPICE``
variable, and a second one includes ``cells/ldo_pass.spice``,
``cells/ldo.spice`` and ``cells/ldo_params.spice`` by absolute paths that
xschem resolves from the schematic's folder when it writes the netlist. The
control block runs an operating point at 25 C and prints one line::

    vout_v = 1.1999

``make view-tb`` netlists the testbench with xschem in batch into
``build/views/``, copies the kit's ``.spiceinit`` beside the netlist and
runs ngspice there. It fails when xschem or ngspice fails, when the netlist
lacks the line ``x1 vin GND vout vout vref ibias ldo``, or when
``bin/kilda vout-check`` finds no vout_v line, a line it can't read or a
value outside the vout row of ``signoff/ldo.limits.toml``.

Result
------

On commit 1c4042c, this command printed ``vout_v = 1.1999 V, inside the vout
row (1.164 V to 1.236 V)`` and took 3.5 s::

    env -i HOME=$(mktemp -d) PATH=$PATH PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk taskset -c 0,1 make view-tb

The dc bench on the schematic gives the same figure at tt and 10 mA
(``signoff sim signoff/ldo.toml dc --corner tt --schematic --samples 0
--at iload=10m`` printed ``vout_v=1.1999``).

Notes
-----

- The testbench sets ``.options klu``. With ngspice's default Sparse solver
  the operating point took 41.6 s through gmin stepping, and with KLU 2.6 s,
  both at 1.1999 V.
- A regulated vout does not prove the pin order. With vref and ibias
  swapped in the symbol, the operating point still converged at
  1.20361 V, inside the vout row. The instance line and the symbol check
  catch such a swap.
- Because vsense and vout are one net in the testbench, it cannot tell the
  two pins apart. Only ``bin/kilda symbol-check`` guards their order.
- xschem has been reported to exit 1 without a netlist where HOME has no
  ``.xschem`` folder, so ``make view-tb`` gives it a HOME of its own in
  ``build/views`` with that folder made. Three runs here with an empty HOME
  did not show it (xschem made the folder itself and wrote the netlist),
  and the own HOME also keeps xschem's files out of the caller's HOME.
- xschem exits 0 when a symbol is missing and writes ``IS MISSING`` in
  place of the instance, which the instance-line check catches.
