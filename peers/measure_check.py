import json
import sys

import PySpice
from PySpice.Spice.NgSpice.Shared import NgSpiceCommandError
from PySpice.Spice.Netlist import Circuit
from PySpice.Unit import u_kOhm, u_pF

# CharLib reads every figure as analysis[name] after PySpice's shared-library
# run, so the check asks for one .meas result in exactly that way: the 10% to
# 63% time of a ramp into an RC.
MEASURE = "tr"
VOLTS = 0.7
RAMP_S = (10e-12, 20e-12)
OHMS = 1000.0
FARADS = 10e-15
SHARES = (0.1, 0.63)

circuit = Circuit("rc measure check")
circuit.PieceWiseLinearVoltageSource("ramp", "source", circuit.gnd,
                                     values=[(0, 0), (RAMP_S[0], 0), (RAMP_S[1], VOLTS)])
circuit.R("series", "source", "out", OHMS / 1000.0 @ u_kOhm)
circuit.C("load", "out", circuit.gnd, FARADS * 1e12 @ u_pF)
simulator = circuit.simulator(simulator="ngspice-shared")
simulator.measure("tran", MEASURE, f"trig v(out) val={SHARES[0] * VOLTS:g} rise=1",
                  f"targ v(out) val={SHARES[1] * VOLTS:g} rise=1")
analysis = simulator.transient(step_time=0.1e-12, end_time=200e-12)
printed = [line.strip() for line in simulator.ngspice.stdout.splitlines() if line.strip().startswith(MEASURE + " ")]

# What PySpice returns
try:
    returned = float(analysis[MEASURE])
    lookup = "returned"
except Exception as error:
    returned = None
    lookup = f"{type(error).__name__}: {error}"

# What ngspice keeps as a vector
try:
    simulator.ngspice.exec_command(f"print {MEASURE}")
    kept = "printed"
except NgSpiceCommandError:
    kept = simulator.ngspice.stderr.strip() or "failed with nothing on its error stream"

json.dump({"pyspice": PySpice.__version__, "measure": MEASURE, "volts": VOLTS, "ramp_s": RAMP_S, "ohms": OHMS,
           "farads": FARADS, "shares": SHARES, "printed": printed, "returned_s": returned, "lookup": lookup,
           "print_command": kept}, sys.stdout)
print()
