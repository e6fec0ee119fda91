import numpy as np

QUIET_SECTIONS = 1
SECTION_CHOICES = (1, 2, 4)


class ReductionError(Exception):
    pass


# QUIET AGGRESSOR

def reducible(net, name):
    # A quiet line beside a switching aggressor carries that aggressor's noise
    # to the victim, so it stays whole.
    aggressors = set(net.aggressors())
    return name in net.quiet_lines() and not aggressors & set(net.neighbours(name))


def section_of(index, count, sections):
    return min(sections, 1 + index * sections // count)


def reduce_quiet_line(circuit, line, sections):
    # The whole line at once: its nodes merge into sections in series, each
    # node at the middle of its section, and every coupling cap stays, joined
    # to the section that held its end. The driver's holding resistance is
    # added by the deck.
    if line in circuit.reduced:
        raise ReductionError(f"line {line} is reduced already")
    if not 1 <= sections <= circuit.segments:
        raise ReductionError(f"a line of {circuit.segments} segments cannot make {sections} sections")
    old = {circuit.node(line, index): index for index in range(circuit.segments + 1)}

    def merged(node):
        return circuit.node(line, section_of(old[node], circuit.segments + 1, sections))

    section_ohms = [0.0] * (sections + 1)
    for _, a, b, ohms in circuit.resistors:
        if a in old:
            section_ohms[section_of(old[a], circuit.segments, sections)] += ohms
    chain = [section_ohms[1] / 2]
    chain += [(section_ohms[index] + section_ohms[index + 1]) / 2 for index in range(1, sections)]
    chain += [section_ohms[sections] / 2]
    resistors = [item for item in circuit.resistors if item[1] not in old]
    for index, ohms in enumerate(chain):
        resistors.append((f"r_{line}_{index}", circuit.node(line, index), circuit.node(line, index + 1), ohms))

    ground = [item for item in circuit.ground if item[1] not in old]
    totals = [0.0] * (sections + 1)
    for _, node, femtofarads in circuit.ground:
        if node in old:
            totals[section_of(old[node], circuit.segments + 1, sections)] += femtofarads
    ground += [(f"cg_{line}_{index}", circuit.node(line, index), totals[index]) for index in range(1, sections + 1)]

    coupling = []
    for name, a, b, femtofarads in circuit.coupling:
        coupling.append((name, merged(a) if a in old else a, merged(b) if b in old else b, femtofarads))

    circuit.resistors, circuit.ground, circuit.coupling = resistors, ground, coupling
    circuit.reduced[line] = sections
    return circuit


# ADMITTANCE MOMENTS

def admittance_moments(circuit, line, victim_node, holding_ohms):
    # Seen from one victim node into the quiet line, with every other node
    # outside the line at AC ground: Y(s) = y1 s + y2 s^2 + ..., where y1 is
    # the coupling into the line and y2 = -c' G^-1 c for the conductance
    # matrix G of the line and its holding resistance.
    if not holding_ohms > 0:
        raise ReductionError(f"holding resistance {holding_ohms} ohm is not positive")
    nodes = circuit.nodes(line)
    position = {node: index for index, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    conductance[0, 0] += 1.0 / holding_ohms
    for _, a, b, ohms in circuit.resistors:
        if a in position and b in position:
            i, j = position[a], position[b]
            conductance[i, i] += 1.0 / ohms
            conductance[j, j] += 1.0 / ohms
            conductance[i, j] -= 1.0 / ohms
            conductance[j, i] -= 1.0 / ohms
    coupling = np.zeros(len(nodes))
    for _, a, b, femtofarads in circuit.coupling:
        for near, far in ((a, b), (b, a)):
            if near == victim_node and far in position:
                coupling[position[far]] += femtofarads
    y1 = coupling.sum()
    y2 = -coupling @ np.linalg.solve(conductance, coupling)
    return y1, y2
