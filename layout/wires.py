"""Resistance and current use of the drawn core's routes, at the kit's typical values."""

from dataclasses import dataclass, field

# SG13G2 process specification, contact and via resistances and sheet resistances (typical)
SHEET_OHMS = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
              "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHMS = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# same document, maximum current densities (11 years at 105 C)
MAX_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                 "TopMetal1": 15.0, "TopMetal2": 16.0, "rppd": 1.2}
MAX_MA_PER_CUT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
# Below these widths a line has a fixed rating instead of one per um.
NARROW_UM = {"Metal1": 0.36, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3}

# 3.7 mA, the largest stage current at any corner or crossing, plus 20%
STAGE_MA = 4.5
# Stage 2 carried this under a tone at ip1db_24 at ff_cold after 100 ns, so stage routes are rated
# at it too.
LARGE_SIGNAL_MA = 5.0
# the second reference's half of iref in low power, and each feed's half of iref in standby
REFERENCE_MA = 0.175
STANDBY_MA = 0.185


class WireError(Exception):
    """A route step that the rules above cannot rate."""


@dataclass
class Step:
    ohms: float
    capacity_ma: float
    width_um: float = None
    cuts: int = None


@dataclass
class Route:
    """Steps in series. Each step's cuts, or each metal of a strap, carry the current in parallel."""

    name: str
    kind: str
    budget_ohms: float
    current_ma: float
    length_um: float = 0.0
    large_signal_ma: float = None
    steps: list = field(default_factory=list)

    def cuts(self, counts):
        for via, count in counts.items():
            if via not in CUT_OHMS:
                raise WireError(f"{self.name}: no rating for {via}")
            if count < 1:
                raise WireError(f"{self.name}: no {via} cut in a step of the route")
            self.steps.append(Step(CUT_OHMS[via] / count, MAX_MA_PER_CUT[via] * count, cuts=count))

    def strap(self, layers, length, width):
        """Metals of one width side by side over a length, joined at both ends."""
        if length <= 0 or width <= 0:
            raise WireError(f"{self.name}: strap of {length} by {width} um")
        for layer in layers:
            if layer not in SHEET_OHMS:
                raise WireError(f"{self.name}: no rating for {layer}")
            if width <= NARROW_UM.get(layer, 0.0):
                raise WireError(f"{self.name}: {layer} of {width} um is below its per-um rating")
        conductance = {layer: width / (length * SHEET_OHMS[layer]) for layer in layers}
        total = sum(conductance.values())
        # each metal takes its share of the current, so the first to reach its rating sets the step's
        capacity = min(MAX_MA_PER_UM[layer] * width * total / conductance[layer] for layer in layers)
        self.steps.append(Step(1 / total, capacity, width_um=width))

    def resistor(self, width):
        """The current through the body of an rppd resistor, whose ohms belong to the circuit."""
        self.steps.append(Step(0.0, MAX_MA_PER_UM["rppd"] * width, width_um=width))

    @property
    def ohms(self):
        return sum(step.ohms for step in self.steps)

    def use_at(self, current_ma):
        """Largest fraction of a rating that a current takes in any step."""
        return max((current_ma / step.capacity_ma for step in self.steps), default=0.0)

    @property
    def use(self):
        return self.use_at(self.current_ma)

    @property
    def large_signal_use(self):
        return None if self.large_signal_ma is None else self.use_at(self.large_signal_ma)

    def line(self, picohenry_per_um):
        widths = [step.width_um for step in self.steps if step.width_um is not None]
        cuts = [step.cuts for step in self.steps if step.cuts is not None]
        if not widths or not cuts:
            raise WireError(f"{self.name}: a route needs a strap and a cut")
        text = (f"{self.kind} {self.name} {self.length_um:.1f} um {self.length_um * picohenry_per_um:.1f} pH "
                f"{self.ohms:.3f} ohm of {self.budget_ohms:g} at {self.current_ma:g} mA "
                f"narrowest {min(widths):.2f} um fewest {min(cuts)} cuts use {100 * self.use:.0f}%")
        if self.large_signal_ma is None:
            return text
        return f"{text} and {100 * self.large_signal_use:.0f}% at {self.large_signal_ma:g} mA"
