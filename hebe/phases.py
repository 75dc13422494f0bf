import numpy as np

from hebe.measure import MeasurementError


def cycle_spacings(phase_edges, start, cycles, ideal):
    """Spacing from each phase's edge to the next phase's following edge, one row per cycle.

    phase_edges lists the edge times of ph0, ph1, ... in order of lag, all of one kind (rising or
    falling). A cycle starts at each ph0 edge from start on, walks through the phases and closes on
    the next ph0 edge, so row c holds the spacings ph0 to ph1, ..., ph(n-1) to ph0 of cycle c.
    """
    count = len(phase_edges)
    if count < 2 or not ideal > 0 or cycles < 1:
        raise MeasurementError("need two phases or more, a positive ideal spacing and one cycle or more")
    lists = [np.asarray(edges, float) for edges in phase_edges]
    for index, edges in enumerate(lists):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"ph{index} edges must be a rising one-dimensional finite list")
        if edges.size == 0:
            raise MeasurementError(f"ph{index} has no edges")

    first = lists[0][lists[0] >= start]
    if first.size < cycles + 1:
        raise MeasurementError(f"only {first.size} ph0 edges after {start:g} s; {cycles + 1} needed")
    chains = np.empty((cycles, count + 1))
    chains[:, 0] = first[:cycles]
    for index in range(1, count + 1):
        following = lists[index % count]
        after = np.searchsorted(following, chains[:, index - 1], side="right")
        if np.any(after >= following.size):
            raise MeasurementError(f"ph{index % count} ends before the last cycle")
        chains[:, index] = following[after]

    spacings = np.diff(chains, axis=1)
    if np.any(spacings < 0.5 * ideal) or np.any(spacings > 1.5 * ideal):
        raise MeasurementError(f"a spacing is not near {ideal:g} s; a phase is missing or out of order")
    return spacings


def worst_error(spacings_by_edge, ideal):
    """Largest distance of any spacing from ideal, as (distance, edge, cycle, first phase, spacing)."""
    if not spacings_by_edge:
        raise MeasurementError("no spacings to judge")
    worst = None
    for edge, spacings in spacings_by_edge.items():
        spacings = np.asarray(spacings, float)
        if spacings.ndim != 2 or spacings.size == 0 or not np.all(np.isfinite(spacings)):
            raise MeasurementError(f"{edge} spacings must be a finite table of cycles by phases")
        cycle, phase = np.unravel_index(np.argmax(np.abs(spacings - ideal)), spacings.shape)
        distance = abs(float(spacings[cycle, phase]) - ideal)
        if worst is None or distance > worst[0]:
            worst = (distance, edge, int(cycle), int(phase), float(spacings[cycle, phase]))
    return worst


def check_frequency(hertz, target, tolerance):
    """Refuse a frequency more than tolerance (a fraction) from target.

    Spacing is judged against target's period over the phase count, so an oscillator off target
    would add its whole period error to every spacing.
    """
    if not np.isfinite(hertz) or abs(hertz - target) > tolerance * target:
        raise MeasurementError(f"{hertz / 1e6:.3f} MHz is not within {100 * tolerance:g}% of {target / 1e6:g} MHz")
