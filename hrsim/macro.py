# ---------------------------------------------------------------------------
# macro.py   cycle stimulus and deck text for hr_core benches
# ---------------------------------------------------------------------------
from dataclasses import dataclass

ROWS = 16
COLUMNS = 16
PERIOD = 20e-9
HIGH = 10e-9
EDGE = 0.2e-9
FIRST_EDGE = 20e-9
INPUT_LEAD = 8e-9          # inputs move 2 ns after the falling edge
SOC_LAUNCH = 1e-9          # SoC requests move 1 ns after a rising edge
SOURCE_OHMS = 1000
CLOCK_OHMS = 200
DOUT_LOAD = "20f"
GMIN = 1e-12

# Largest time step of a macro transient outside a hold. The extracted array
# and the periphery split every fast node into capacitors of a few fF, and
# the truncation check allows steps of about a third of an edge, so with the
# 1 ns default ngspice stepped 0.6 to 1 ns over the rise of sae and over
# whole amplifier decisions, which then settled either way (design notes
# 12.5). 0.2 ns puts at least three steps on every edge of sae.
STEP_CAP = 0.2e-9

CHECKER = 0xAAAA
INVERSE = 0x5555
ALL_ONE = 0xFFFF


@dataclass
class Cycle:
    op: str = "idle"        # idle, write, read, or hold (clock stopped low)
    row: int = 0
    data: int = 0
    tap: int = 8
    hold: float = 0.0


def checker_word(row, inverse=False):
    return INVERSE if (row % 2) ^ inverse else CHECKER


def expected_words(cycles):
    """The stored word that each read cycle must return, by cycle index."""
    stored, expected = {}, {}
    for k, cycle in enumerate(cycles):
        if cycle.op == "write":
            stored[cycle.row] = cycle.data
        elif cycle.op == "read":
            expected[k] = stored[cycle.row]
    return expected


class Schedule:
    """Start times of each cycle and the waveforms of every core input."""

    def __init__(self, cycles, tail=PERIOD):
        if not cycles:
            raise ValueError("empty schedule")
        self.cycles = list(cycles)
        self.starts = []
        t = FIRST_EDGE
        for cycle in self.cycles:
            if cycle.op not in ("idle", "write", "read", "hold"):
                raise ValueError(f"unknown cycle {cycle.op!r}")
            if not 0 <= cycle.row < ROWS or not 0 <= cycle.tap < 18:
                raise ValueError(f"row or tap out of range in {cycle}")
            self.starts.append(t)
            t += cycle.hold if cycle.op == "hold" else PERIOD
        self.stop = t + tail

    def reads(self):
        return [(k, c) for k, c in enumerate(self.cycles) if c.op == "read"]

    def levels(self, cycle, previous):
        """Logic levels of every input during CYCLE."""
        level = {"wen": cycle.op == "write", "ren": cycle.op == "read"}
        active = cycle.op in ("write", "read")
        for r in range(ROWS):
            level[f"row{r}"] = active and r == cycle.row
        data = cycle.data if cycle.op == "write" else previous
        for c in range(COLUMNS):
            level[f"din{c}"] = bool(data >> c & 1)
        for b in range(5):
            level[f"tap{b}"] = bool(cycle.tap >> b & 1)
        return level, data

    def waves(self):
        names = (["wen", "ren"] + [f"row{r}" for r in range(ROWS)]
                 + [f"din{c}" for c in range(COLUMNS)]
                 + [f"tap{b}" for b in range(5)])
        points = {name: [] for name in names}
        data = 0
        state, data = self.levels(Cycle(op="idle", tap=self.cycles[0].tap),
                                  data)
        for name in names:
            points[name].append((0.0, state[name]))
        for start, cycle in zip(self.starts, self.cycles):
            new, data = self.levels(cycle, data)
            change = start - INPUT_LEAD
            for name in names:
                if new[name] != state[name]:
                    points[name].append((change, state[name]))
                    points[name].append((change + EDGE, new[name]))
            state = new
        clock = [(0.0, False)]
        for start, cycle in zip(self.starts, self.cycles):
            if cycle.op == "hold":
                continue
            clock += [(start, False), (start + EDGE, True),
                      (start + HIGH, True), (start + HIGH + EDGE, False)]
        points["clk"] = clock
        for name in points:
            points[name].append((self.stop, points[name][-1][1]))
        return points


    def soc_waves(self, launch=SOC_LAUNCH):
        """Waveforms of the SoC's inputs to hr_ctrl: the request (cs, we,
        addr, din) for each cycle moves LAUNCH after the rising edge of the
        cycle before, as from the SoC's own flops, and the clock runs in
        every cycle but a hold."""
        names = (["cs", "we"] + [f"addr{b}" for b in range(4)]
                 + [f"din{c}" for c in range(COLUMNS)])
        state = {name: False for name in names}
        points = {name: [(0.0, False)] for name in names}
        for start, cycle in zip(self.starts, self.cycles):
            new = dict(state)
            active = cycle.op in ("write", "read")
            new["cs"] = active
            new["we"] = cycle.op == "write"
            if active:
                for b in range(4):
                    new[f"addr{b}"] = bool(cycle.row >> b & 1)
            if cycle.op == "write":
                for c in range(COLUMNS):
                    new[f"din{c}"] = bool(cycle.data >> c & 1)
            change = start - PERIOD + launch
            for name in names:
                if new[name] != state[name]:
                    points[name] += [(change, state[name]),
                                     (change + EDGE, new[name])]
            state = new
        for name in names:
            points[name].append((self.stop, state[name]))
        points["clk"] = self.waves()["clk"]
        return points


def wrapped(head, parts):
    """HEAD and PARTS as one element line with continuation lines, closed
    by a bracket."""
    lines, line = [], head
    for part in parts:
        if len(line) + len(part) > 76:
            lines.append(line)
            line = "+ "
        line += part + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def pwl(points):
    return wrapped("pwl(", [f"{time * 1e9:.4f}n {'{vdd}' if high else '0'}"
                            for time, high in points])


def sources(schedule):
    out = ["* supplies and inputs behind their source resistance",
           "Vdd vdd 0 {vdd}",
           "Vss vss 0 0"]
    for name, points in schedule.waves().items():
        ohms = CLOCK_OHMS if name == "clk" else SOURCE_OHMS
        out.append(f"V{name} {name}_drive 0 {pwl(points)}")
        out.append(f"R{name} {name}_drive {name} {ohms}")
    return "\n".join(out)


def core_instance(clock="clk"):
    ports = ([clock] + [f"row{r}" for r in range(ROWS)] + ["wen", "ren"]
             + [f"din{c}" for c in range(COLUMNS)]
             + [f"tap{b}" for b in range(5)]
             + [f"dout{c}" for c in range(COLUMNS)] + ["vdd", "vss"])
    lines, line = [], "Xcore"
    for port in ports + ["hr_core"]:
        if len(line) + len(port) > 76:
            lines.append(line)
            line = "+"
        line += " " + port
    lines.append(line)
    loads = [f"Cdout{c} dout{c} 0 {DOUT_LOAD}" for c in range(COLUMNS)]
    return "\n".join(lines + ["", "* next-stage load on every output"]
                     + loads)


# ---------------------------------------------------------------------------
# Core clock gate
# ---------------------------------------------------------------------------
KIT_CELLS = ("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/"
             "sky130_fd_sc_hd.spice")

# The gated clock drives hr_timing's first inverter (3 um of gate, about
# 4 fF) and a met1 wire across the array. At the kit's 25.8 aF/um2 and
# 40.6 aF/um an edge (technology LEF), 120 um of 0.14 um met1 is 10.2 fF,
# so the load is about 15 fF, a tenth of the 153 fF that dlclkp_1 may
# drive. The kit's ss liberty gives dlclkp_2 and dlclkp_4 only 0.05 and
# 0.08 ns less delay into 15 fF, so the smallest cell is kept.
GATE_CELL = "sky130_fd_sc_hd__dlclkp_1"
CLOCK_WIRE = "10.2f"


def enable_points(schedule):
    """hr_ctrl's gate enable: high through every write and read cycle,
    moving with the other inputs while the clock is low."""
    points, state = [(0.0, False)], False
    for start, cycle in zip(schedule.starts, schedule.cycles):
        new = cycle.op in ("write", "read")
        if new != state:
            change = start - INPUT_LEAD
            points += [(change, state), (change + EDGE, new)]
            state = new
    points.append((schedule.stop, state))
    return points


def clock_gate(schedule, clock="clk", gated="core_clk"):
    """The kit's clock-gate cell from CLOCK to GATED, with its enable and
    the wire to hr_core."""
    return "\n".join([
        "* core clock through the kit's clock gate",
        f".include {KIT_CELLS}",
        f"Vgate gate_drive 0 {pwl(enable_points(schedule))}",
        f"Rgate gate_drive gate {SOURCE_OHMS}",
        f"Xgate {clock} gate vss vss vdd vdd {gated} {GATE_CELL}",
        f"Cwire {gated} 0 {CLOCK_WIRE}"])


def tran(stop, step=1e-9, cap=STEP_CAP):
    """The tran line of a macro transient to STOP seconds."""
    return f"tran {step * 1e9:g}n {stop * 1e9:.3f}n 0 {cap * 1e9:g}n"


def options(gmin=GMIN):
    return f".option gmin={gmin:g} num_threads=1"


def saves(names):
    return "\n".join(f".save {name}" for name in names)
