from dataclasses import dataclass, field

SIDES = ("tap", "ref")


@dataclass
class Side:
    """One side of a switch: its select, clear and acknowledge."""

    name: str
    select: int = 0
    clear: int = 1
    enabled: int = 0
    target: int = 0
    due_time: float | None = None      # tap side, in seconds
    due_edges: int | None = None       # reference side, reference rising edges to go
    stalled: bool = False              # tap clock stopped by the bench
    unsure: bool = False               # acknowledge moving


@dataclass
class Switch:
    """A glitch-free switch between the ring tap and the reference.

    A side follows its select two edges of its own clock later, a side is
    enabled only while the other side is off, and a clear acts at once. A
    side whose clock has stopped never answers.
    """

    name: str
    sides: dict = field(default_factory=lambda: {side: Side(side) for side in SIDES})

    def other(self, side):
        return self.sides["ref" if side.name == "tap" else "tap"]

    def source(self):
        for side in self.sides.values():
            if side.enabled:
                return side.name
        return "off"

    def drive(self, side_name, select, clear, time, tap_period):
        """New select and clear levels from the logic at `time`."""
        side = self.sides[side_name]
        side.select, side.clear = int(select), int(clear)
        if side.clear:
            side.enabled = side.target = 0
            side.due_time = side.due_edges = None
            side.unsure = False
            return
        self._aim(side, time, tap_period)

    def _aim(self, side, time, tap_period):
        wanted = side.select
        if wanted and self.other(side).enabled:
            wanted = 0
        if wanted == side.enabled:
            side.target = wanted
            side.due_time = side.due_edges = None
            side.unsure = False
            return
        if side.target == wanted and (side.due_time is not None or side.due_edges is not None):
            return
        side.target = wanted
        if side.name == "tap":
            side.due_edges = None
            side.due_time = None if tap_period is None else time + 2 * tap_period
        else:
            side.due_time = None
            side.due_edges = 2

    def tap_tick(self, time, tap_period):
        """Move the tap side on if its two edges have passed by `time`."""
        side = self.sides["tap"]
        if side.stalled or tap_period is None:
            side.due_time = None if side.enabled == side.target else side.due_time
            return False
        if side.due_time is None and side.enabled != side.target:
            side.due_time = time + 2 * tap_period
        if side.due_time is not None:
            side.unsure = time >= side.due_time - tap_period
            if time >= side.due_time:
                side.enabled = side.target
                side.due_time = None
                side.unsure = False
                self._aim(self.sides["ref"], time, tap_period)
                return True
        return False

    def ref_rise(self, time, tap_period):
        """A reference rising edge: the reference side moves on."""
        side = self.sides["ref"]
        if side.due_edges is None:
            return False
        side.due_edges -= 1
        side.unsure = side.due_edges == 1
        if side.due_edges <= 0:
            side.enabled = side.target
            side.due_edges = None
            side.unsure = False
            self._aim(self.sides["tap"], time, tap_period)
            return True
        return False

    def recheck(self, time, tap_period):
        for side in self.sides.values():
            if not side.clear:
                self._aim(side, time, tap_period)

    def next_due(self):
        side = self.sides["tap"]
        return None if side.stalled else side.due_time

    def pin(self, side_name, ref_high, tap_running):
        """Level of an acknowledge pin: '0', '1', 'X' while it moves, 'Z' while it floats."""
        side = self.sides[side_name]
        if side.clear:
            return "0"
        if side_name == "ref" and not ref_high:
            return "Z"
        if side_name == "tap" and side.enabled and (side.stalled or not tap_running):
            return "Z"
        if side.unsure:
            return "X"
        return str(side.enabled)
