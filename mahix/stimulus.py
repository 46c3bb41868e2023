# ==============================================================================
# stimulus.py  piecewise-linear sources for the model's block decks
# ==============================================================================
"""Control and signal sources on the modulator's tick grid.

Every source is a list of (time, level) steps. An edge starts at its step
time and takes EDGE, so steps on the same tick share their time points.
"""

TICK = 961.5e-9 / 8
CYCLE = 8 * TICK
EDGE = 1e-9


class Source:
    def __init__(self, name, node, initial):
        self.name = name
        self.node = node
        self.steps = [(0.0, initial)]

    def set(self, time, level):
        last_time, last_level = self.steps[-1]
        if time < last_time + EDGE:
            raise ValueError(f"{self.name}: step at {time * 1e9:.2f} ns overlaps the one "
                             f"at {last_time * 1e9:.2f} ns")
        if level != last_level:
            self.steps.append((time, level))

    def pulse(self, start, stop, level, rest=0.0):
        self.set(start, level)
        self.set(stop, rest)

    def card(self):
        points = []
        level = self.steps[0][1]
        points.append((0.0, level))
        for time, new in self.steps[1:]:
            points.append((time, level))
            points.append((time + EDGE, new))
            level = new
        text = " ".join(f"{time * 1e9:.4f}n {value:.6g}" for time, value in points)
        lines = [f"{self.name} {self.node} 0 PWL("]
        words = text.split()
        for index in range(0, len(words), 12):
            lines.append("+ " + " ".join(words[index:index + 12]))
        lines.append("+ )")
        return "\n".join(lines)


def fine_steps(name, node, starts, count=12, step=0.25e-9):
    """A source that loads nothing and forces time points after each start.

    Latch regeneration lasts a few nanoseconds, and a longer step can jump
    over it and leave the comparator's decision to chance.
    """
    points = [(0.0, 0.0)]
    for start in starts:
        for index in range(count):
            points.append((start + index * step, 0.0 if index % 2 == 0 else 1e-3))
        points.append((start + count * step, 0.0))
    text = " ".join(f"{time * 1e9:.4f}n {value:g}" for time, value in points)
    words = text.split()
    lines = [f"{name} {node} 0 PWL("]
    for index in range(0, len(words), 12):
        lines.append("+ " + " ".join(words[index:index + 12]))
    lines.append("+ )")
    lines.append(f"R{name[1:]} {node} 0 1k")
    return "\n".join(lines)
