# ==============================================================================
# measure_helpers.py    Hand circuits and ngspice-style files for tests
# ==============================================================================

import shutil
import subprocess

import numpy as np

Z0 = 50.0


def admittance(nodes, branches):
    """Nodal matrix from (node, node or None for ground, admittance) branches."""
    matrix = np.zeros((nodes, nodes), dtype=complex)
    for first, second, value in branches:
        matrix[first, first] += value
        if second is not None:
            matrix[second, second] += value
            matrix[first, second] -= value
            matrix[second, first] -= value
    return matrix


def terminated_ports(matrix, port_nodes, z0=Z0):
    """Voltage and current into the circuit, (excitation, port), 1 V EMF behind z0 at one port."""
    ports = len(port_nodes)
    voltage = np.zeros((ports, ports), dtype=complex)
    current = np.zeros((ports, ports), dtype=complex)
    for excitation in range(ports):
        loaded = matrix.astype(complex).copy()
        injection = np.zeros(len(matrix), dtype=complex)
        for port, node in enumerate(port_nodes):
            loaded[node, node] += 1 / z0
            if port == excitation:
                injection[node] += 1 / z0
        node_voltage = np.linalg.solve(loaded, injection)
        for port, node in enumerate(port_nodes):
            emf = 1.0 if port == excitation else 0.0
            voltage[excitation, port] = node_voltage[node]
            current[excitation, port] = (emf - node_voltage[node]) / z0
    return voltage, current


def write_wrdata(path, scale_name, scale, vectors):
    """A file laid out as ngspice 45 writes it, a complex vector as two like-named columns."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, vector in vectors.items():
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            names += [name, name]
            columns += [vector.real, vector.imag]
        else:
            names.append(name)
            columns.append(vector.astype(float))

    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    """Every "name = number" line of a post's output."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


def run_ngspice(folder, deck):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout
