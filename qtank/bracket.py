"""The spiral at the tank by each of its two methods, the ends of the bracket that the sizing holds the design at."""

from dataclasses import dataclass, field

import numpy as np

from qtank import peec
from qtank import spiral as spiral_module

METHODS = ("crols", "filament")

# the filament solution is solved on this grid about the centre and interpolated between
SPAN = (0.6, 1.6)
STEPS = 21


@dataclass
class End:
    """Series resistance and inductance of the spiral, with its vias, at a corner and a frequency."""
    method: str
    spiral: spiral_module.Spiral
    stack: spiral_module.Stack
    centre: float
    cache: dict = field(default_factory=dict, repr=False)

    def series(self, corner, frequency):
        key = (corner.res, corner.temp)
        if key not in self.cache:
            self.cache[key] = (self._crols if self.method == "crols" else self._filament)(corner.res, corner.temp)
        return self.cache[key](frequency)

    def capacitance(self, cap):
        key = ("cap", cap)
        if key not in self.cache:
            self.cache[key] = spiral_module.capacitances(self.spiral, self.stack, cap)
        return self.cache[key]

    def _crols(self, res, temp):
        # series_loss split into its parts once a corner, since the sizing reads it a few hundred thousand times
        coil, stack = self.spiral, self.stack
        top, under = stack.top.sheet(res, temp), stack.under.sheet(res, temp)
        turns = top * coil.length / stack.top.effective_width(coil.width, res)
        crowded = top * coil.length / coil.width * spiral_module.crowding(coil, top, 1.0)
        underpass = under * coil.under_length / stack.under.effective_width(coil.underpass_width, res)
        vias = 2 * stack.via_cut_r[res] / coil.via_cuts(stack)
        inductance = spiral_module.crols_inductance(coil)

        def series(frequency):
            skin = spiral_module.skin_factor(stack.top.thickness, top, frequency)
            return (turns * skin + crowded * skin * frequency ** 2
                    + underpass * spiral_module.skin_factor(stack.under.thickness, under, frequency) + vias, inductance)
        return series

    def _filament(self, res, temp):
        coil, stack = self.spiral, self.stack
        frequencies = np.linspace(SPAN[0] * self.centre, SPAN[1] * self.centre, STEPS)
        solutions = [peec.solve(coil, stack, res, temp, frequency) for frequency in frequencies]
        dc = peec.solve(coil, stack, res, temp, 0.0).resistance
        vias = 2 * stack.via_cut_r[res] / coil.via_cuts(stack)
        # the excess over DC goes nearly as f^2, so its ratio to f^2 is interpolated, flat past the grid's ends
        excess = np.array([(s.resistance - dc) / f ** 2 for s, f in zip(solutions, frequencies)])
        inductances = np.array([s.inductance for s in solutions])

        def series(frequency):
            if frequency <= 0:
                return dc + vias, float(inductances[0])
            share = float(np.interp(frequency, frequencies, excess))
            return dc + share * frequency ** 2 + vias, float(np.interp(frequency, frequencies, inductances))
        return series


def ends(spiral, stack, centre):
    return {method: End(method, spiral, stack, centre) for method in METHODS}


def one_port(end, corner, frequency):
    resistance, inductance = end.series(corner, frequency)
    return spiral_module.Figures(frequency, spiral_module.one_port(inductance, resistance, end.capacitance(corner.cap), frequency))


def table(spiral, stack, corner_list, centre):
    """Each corner's loss, effective inductance and Q at the centre by both methods, and their ratios, for spiral.toml."""
    found = {}
    both = ends(spiral, stack, centre)
    for corner in corner_list:
        figures = {method: one_port(end, corner, centre) for method, end in both.items()}
        series = {method: end.series(corner, centre)[0] for method, end in both.items()}
        solution = peec.solve(spiral, stack, corner.res, corner.temp, centre)
        row = {}
        for method in METHODS:
            row[f"{method}_series_ohm"] = series[method]
            row[f"{method}_loss_ms"] = figures[method].loss * 1e3
            row[f"{method}_effective_nh"] = figures[method].effective_inductance * 1e9
            row[f"{method}_q"] = figures[method].q
        row["loss_ratio"] = figures["filament"].loss / figures["crols"].loss
        row["inductance_ratio"] = figures["filament"].effective_inductance / figures["crols"].effective_inductance
        row["filament_ac_over_dc"] = solution.ratio
        found[corner.name] = row
    return found

