import itertools

import numpy as np

from .waveform import MeasureError


def node_voltage(waves, node):
    if node == "0":
        return np.zeros_like(waves.time)
    return waves[node]


def worst_pair(devices, waves, start=None):
    """(volts, device name, terminal pair, time) of the largest terminal difference after start."""
    if not devices:
        raise MeasureError("the netlist holds no kit device")
    keep = slice(None) if start is None else waves.time >= start
    best = (-1.0, "", "", 0.0)
    for device in devices:
        for (first, a), (second, b) in itertools.combinations(device.nodes.items(), 2):
            if a == b:
                continue
            difference = np.abs(node_voltage(waves, a)[keep] - node_voltage(waves, b)[keep])
            k = int(np.argmax(difference))
            if difference[k] > best[0]:
                best = (float(difference[k]), device.name, f"{first}-{second}", float(waves.time[keep][k]))
    return best
