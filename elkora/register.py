from dataclasses import dataclass
from itertools import product

from .characterise import (CAPACITANCE_SLEW, GMIN, LEAKAGE_GMIN, LOAD_FIRST, MAX_TRANSITION, SETTLED, SIZING_STEPS,
                           SIZING_TOLERANCE, SLEW_LAST, START, STEP, CharacteriseError, Circuit, Deck, check_point,
                           grid_loads, model_lines, node, subcircuit_ports)
from .cut import read_netlist

FAST = 0.05                             # ns, slew of every edge that only sets a state
GAP = 0.1                               # ns between an edge that sets a state and the next one
DEGRADE = 0.10                          # CLK to Q may grow this much at a constraint, the kit's criterion
RESOLUTION = 1e-3                       # ns, where a bisection stops
GLITCH = 0.10                           # of vdd, the most that Q may move where it must hold
SEARCH_STEP = 25e-12                    # s, largest internal step of a reference, a search or a table point
STEPS_PER_TRANSITION = 8                # largest internal step of a table point, against Q's transition
QUIET_STEPS = 50                        # largest internal step of an energy run, against its ramp
SEARCH_TRIES = 40
SEARCH_SPAN = 20e-9                     # s, the farthest offset that a search widens to
FIRST_PLAN = (2.0, 2.0)                 # ns, clock high after the first edge and setup margin, before any is measured


class RegisterDeck(Deck):
    """The control block of a register's ngspice process. Every run starts from a state that it sets itself, and
    names it: what Q held before the edge and what D was."""

    def __init__(self, circuit, plan=FIRST_PLAN, start=None, nodes=(), levels=()):
        super().__init__(circuit)
        self.start, self.nodes, self.start_levels = start, nodes, levels
        register = self.cell.register
        self.clock, self.data, self.clear = node(register.clock), node(register.next_state), node(register.clear)
        self.out = node(self.cell.outputs[0][0])
        self.init_high, self.margin = (value * 1e-9 for value in plan)
        self.fast = FAST / 0.6 * 1e-9
        self.counter = 0

    def text(self, root):
        """The deck, with every internal node and Q held at the levels that the walk through the states left them
        at while each run solves its first operating point, when it has a start state. A free operating point
        would move the nodes between two devices that are off to the level their leakage sets, which a register
        that is clocked never reaches. From there setup came out 5 ps shorter than from a clock edge 3 ns
        earlier, on dfxtp_1 at tt."""
        text = super().text(root)
        if self.start is None:
            return text
        sets = [f".ic v(xcell.{name})={level:.6g}" for name, level in zip(self.nodes, self.start_levels)]
        sets.append(f".ic v({self.out})={self.start['q'] * self.vdd:.6g}")
        return text.replace("\n.control\n", "\n" + "\n".join(sets) + "\n\n.control\n", 1)

    # WAVEFORMS

    def drive(self, pin, points):
        """A pwl source from (time, level) pairs, each a number or a control expression, in s and V."""
        words = []
        for time_value, level in points:
            words += [self.value(time_value), self.value(level)]
        self.lines.append(f"alter v_{pin} pwl = [ {' '.join(words)} ]")

    def value(self, item):
        if isinstance(item, str):
            self.counter += 1
            self.lines.append(f"let w{self.counter} = {item}")
            return f"$&w{self.counter}"
        return f"{item:.6g}"

    def hold(self, pin, level):
        self.drive(pin, [(0, level), (1, level)])

    def init_edge(self, stay_high=False, settle=0.0):
        """The first clock edge, which stores D, with the clock high long enough for Q to settle on its load;
        returns the clock's points, when Q is read as held and when the next edge may start."""
        start, fast, vdd = START * 1e-9, self.fast, self.vdd
        high = start + fast + max(self.init_high, settle)
        points = [(0, 0), (start, 0), (start + fast, vdd), (high, vdd)]
        if stay_high:
            return points, high, high + GAP * 1e-9
        return points + [(high + fast, 0)], high, high + fast + GAP * 1e-9

    def tran(self, stop, largest):
        self.lines += [f"let stop = {stop}", "let stop = $&stop", f"let largest = {largest}",
                       f"if largest < {STEP[1]}", f"let largest = {STEP[1]}", "end",
                       f"tran {STEP[0]} $&stop 0 $&largest",
                       "let shortfall = stop - time[length(time) - 1]",
                       'echo "reached $&shortfall"']

    def find(self, name, at):
        self.lines.append(f"meas tran {name} find v({self.out}) at={self.value(at)}")

    def measure_edge(self, name, pin, pin_edge, out_edge, after):
        """Delay and transition of Q after an edge of pin that starts after the given time."""
        vdd, out = self.vdd, self.out
        low, high = (0.2 * vdd, 0.8 * vdd) if out_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        self.lines += [f"meas tran {name}_delay trig v({pin}) val={vdd / 2:.6g} td={after:.6g} {pin_edge}=1 "
                       f"targ v({out}) val={vdd / 2:.6g} td={after:.6g} {out_edge}=1",
                       f"meas tran {name}_transition trig v({out}) val={low:.6g} td={after:.6g} {out_edge}=1 "
                       f"targ v({out}) val={high:.6g} td={after:.6g} {out_edge}=1"]

    def supply(self, name, start, end):
        self.lines.append(f"meas tran {name} integ i(vpwr) from={start:.6g} to={end:.6g}")

    def charge(self, name, pin, start, end):
        self.lines.append(f"meas tran {name} integ i(v_{pin}) from={start:.6g} to={end:.6g}")

    # CLOCK TO Q

    def clock_edges(self, key, slew, load, largest, settle, kind="clock"):
        """Q held 0 with D set to 1 a setup margin ahead stores the 1 (Q rises), then Q held 1 with D set to 0
        stores the 0 (Q falls), both edges at the clock slew given."""
        vdd, fast, ramp = self.vdd, self.fast, slew / 0.6 * 1e-9
        settle *= 1e-9
        clock, high, ready = self.init_edge(settle=settle)
        rise_at = max(ready + fast + self.margin, ready + ramp / 2)
        rise_end = rise_at + ramp / 2 + settle
        data_at = rise_end + fast + GAP * 1e-9
        fall_at = max(data_at + fast + self.margin, data_at + ramp / 2)
        stop = fall_at + ramp / 2 + settle
        clock += [(rise_at - ramp / 2, 0), (rise_at + ramp / 2, vdd), (rise_end, vdd), (rise_end + fast, 0),
                  (fall_at - ramp / 2, 0), (fall_at + ramp / 2, vdd)]
        self.drive(self.clock, clock)
        self.drive(self.data, [(0, 0), (ready, 0), (ready + fast, vdd), (data_at, vdd), (data_at + fast, 0)])
        if self.clear:
            self.hold(self.clear, vdd)
        self.lines.append(f"alter cload_{self.out} = {load:.6g}")
        self.tran(f"{stop + GAP * 1e-9:.6g}", f"{largest:.6g}")
        self.lines += [f"meas tran held_low find v({self.out}) at={high:.6g}",
                       f"meas tran held_high find v({self.out}) at={rise_end:.6g}",
                       f"let out = v({self.out})", "let final = out[length(out) - 1]"]
        self.measure_edge("rise", self.clock, "rise", "rise", rise_at - ramp / 2)
        self.measure_edge("fall", self.clock, "rise", "fall", fall_at - ramp / 2)
        self.supply("rise_supply", rise_at - ramp / 2, rise_end)
        self.supply("fall_supply", fall_at - ramp / 2, stop)
        fields = ["rise_delay", "rise_transition", "rise_supply", "fall_delay", "fall_transition", "fall_supply",
                  "held_low", "held_high", "final", "rise_window", "fall_window", "load"]
        self.lines += [f"let rise_window = {rise_end - (rise_at - ramp / 2):.6g}",
                       f"let fall_window = {stop - (fall_at - ramp / 2):.6g}", f"let load = {load:.6g}"]
        number = self.expect(kind, key, fields)
        self.echo(number, fields)
        self.lines.append("destroy all")

    def clear_edges(self, key, slew, load, largest, settle, levels=(1, 0), kind="clear"):
        """Q held 1 with D at 1 is cleared by RESET_B falling at the slew given, with the clock high (level 1)
        and low (level 0), in that order; between two, the clear is released and the 1 stored again. The clock
        falls a setup margin ahead of a clear with the clock low, since a clear right after it meets a slave
        keeper that is not yet on and is faster than one from the held state."""
        vdd, fast, ramp = self.vdd, self.fast, slew / 0.6 * 1e-9
        settle *= 1e-9
        clock, high, at = self.init_edge(stay_high=True, settle=settle)
        clear, edges, names = [(0, vdd)], [], {1: "high", 0: "low"}
        held_at = high
        for index, level in enumerate(levels):
            if index:
                clear += [(at, 0), (at + fast, vdd)]
                at += fast + GAP * 1e-9
                if clock[-1][1]:
                    clock += [(at, vdd), (at + fast, 0)]
                    at += fast + GAP * 1e-9
                clock += [(at + self.margin, 0), (at + self.margin + fast, vdd)]
                at += self.margin + fast + max(self.init_high, settle)
                clock.append((at, vdd))
                held_at = at
            if not level:
                clock += [(at, vdd), (at + fast, 0)]
                at += fast + self.margin
            clear += [(at, vdd), (at + ramp, 0)]
            edges.append((names[level], at, at + ramp + settle, held_at))
            at += ramp + settle
        self.drive(self.clock, clock)
        self.hold(self.data, vdd)
        self.drive(self.clear, clear)
        self.lines.append(f"alter cload_{self.out} = {load:.6g}")
        self.tran(f"{at + GAP * 1e-9:.6g}", f"{largest:.6g}")
        fields = ["final", "load"]
        self.lines += [f"let out = v({self.out})", "let final = out[length(out) - 1]", f"let load = {load:.6g}"]
        for name, start, end, held_at in edges:
            self.lines.append(f"meas tran {name}_held find v({self.out}) at={held_at:.6g}")
            self.measure_edge(name, self.clear, "fall", "fall", start)
            self.supply(f"{name}_supply", start, end)
            self.lines.append(f"let {name}_window = {end - start:.6g}")
            fields += [f"{name}_delay", f"{name}_transition", f"{name}_supply", f"{name}_window", f"{name}_held"]
        number = self.expect(kind, key, fields)
        self.echo(number, fields)
        self.lines.append("destroy all")

    # QUIET EDGES: PIN ENERGY AND CAPACITANCE

    def quiet_edges(self, key, slew, settle):
        """Each input switched both ways with Q quiet: CLK with D and Q at 0, D with CLK low (the master
        follows it), RESET_B with Q already 0, and CLK again with D and Q at 1."""
        vdd, fast, ramp = self.vdd, self.fast, slew / 0.6 * 1e-9
        settle = settle * 1e-9
        largest = max(SEARCH_STEP, ramp / QUIET_STEPS)
        clock, high, at = self.init_edge()
        data = [(0, 0)]
        clear = [(0, vdd)]
        windows = []

        def edge(points, pin, level_from, level_to):
            nonlocal at
            points += [(at, level_from), (at + ramp, level_to)]
            windows.append((pin, "rise" if level_to else "fall", at, at + ramp + settle))
            at += ramp + settle

        edge(clock, "clk0", 0, vdd)
        edge(clock, "clk0", vdd, 0)
        edge(data, "data", 0, vdd)
        edge(data, "data", vdd, 0)
        if self.clear:
            edge(clear, "clear", vdd, 0)
            edge(clear, "clear", 0, vdd)
        data += [(at, 0), (at + fast, vdd)]
        stored = at + fast + self.margin
        clock += [(stored, 0), (stored + fast, vdd), (stored + fast + self.init_high, vdd),
                  (stored + 2 * fast + self.init_high, 0)]
        at = stored + 2 * fast + self.init_high + self.margin
        edge(clock, "clk1", 0, vdd)
        edge(clock, "clk1", vdd, 0)
        self.drive(self.clock, clock)
        self.drive(self.data, data)
        if self.clear:
            self.drive(self.clear, clear)
        self.lines.append(f"alter cload_{self.out} = {LOAD_FIRST * 1e-12:.6g}")
        self.tran(f"{at + GAP * 1e-9:.6g}", f"{largest:.6g}")
        fields = []
        for pin, edge_name, start, end in windows:
            name = f"{pin}_{edge_name}"
            self.supply(f"{name}_supply", start, end)
            source = {"clk0": self.clock, "clk1": self.clock, "data": self.data, "clear": self.clear}[pin]
            self.charge(f"{name}_charge", source, start, end)
            self.lines += [f"meas tran {name}_q find v({self.out}) at={end:.6g}",
                           f"let {name}_window = {end - start:.6g}"]
            fields += [f"{name}_supply", f"{name}_charge", f"{name}_q", f"{name}_window"]
        number = self.expect("quiet", key, fields)
        self.echo(number, fields)
        self.lines.append("destroy all")

    # STATES

    def state_walk(self, states, nodes, settle):
        """A transient through every state by fast edges, each state held for settle ns; each read gives Q and
        every internal node, for the leakage deck's starting levels."""
        vdd, fast = self.vdd, self.fast
        settle *= 1e-9
        pins = [pin for pin in (self.clock, self.data, self.clear) if pin]
        levels = {self.clock: 0, self.data: 0, self.clear: 1}
        points = {pin: [(0, levels[pin] * vdd)] for pin in pins}
        at, reads = START * 1e-9, []
        for pin, level in walk(states, self.clock, self.data, self.clear):
            if pin is None:
                reads.append((level, at))
                continue
            points[pin] += [(at, levels[pin] * vdd), (at + fast, level * vdd)]
            levels[pin] = level
            at += fast + settle
        for pin in pins:
            self.drive(pin, points[pin])
        self.lines.append(f"alter cload_{self.out} = {LOAD_FIRST * 1e-12:.6g}")
        self.tran(f"{at + GAP * 1e-9:.6g}", f"{SEARCH_STEP * 2:.6g}")
        fields = ["level"] + [f"node_{index}" for index in range(len(nodes))]
        for state, read in reads:
            self.lines.append(f"meas tran level find v({self.out}) at={read - GAP * 1e-9:.6g}")
            self.lines += [f"meas tran node_{index} find v(xcell.{name}) at={read - GAP * 1e-9:.6g}"
                           for index, name in enumerate(nodes)]
            number = self.expect("state", state, fields)
            self.echo(number, fields)
        self.lines.append("destroy all")

    # LARGEST LOAD

    def sizing(self, plan_settle):
        """The load at which Q's transition at the largest clock slew reaches max_transition, least over both
        edges, by the secant search of the combinational cells."""
        target = MAX_TRANSITION * 1e-9
        for edge in ("rise", "fall"):
            for name, load in (("0", 1e-14), ("1", 1e-13)):
                self.lines.append(f"let c{name} = {load}")
                self.sized_edge(edge, f"c{name}", f"s{name}", plan_settle)
            self.lines += ["let step = 0", f"while step < {SIZING_STEPS}",
                           f"if abs(s1 - {target}) > 1e-13", "if abs(s1 - s0) > 1e-16",
                           f"let c2 = c1 + ({target} - s1) * (c1 - c0) / (s1 - s0)",
                           "if c2 < 1e-16", "let c2 = c1 / 2", "end",
                           "let c0 = c1", "let s0 = s1", "let c1 = c2"]
            self.sized_edge(edge, "c1", "s1", plan_settle)
            self.lines += ["end", "end", "let step = step + 1", "end"]
            number = self.expect("sizing", edge, ["load", "transition"])
            self.lines += ["let load = c1", "let transition = s1"]
            self.echo(number, ["load", "transition"])

    def sized_edge(self, edge, load, result, settle):
        """Q's transition when the clock stores the level of edge at the largest clock slew; the first edge is held
        long enough for Q to settle on the load first."""
        vdd, fast, ramp = self.vdd, self.fast, SLEW_LAST / 0.6 * 1e-9
        level = 1 if edge == "rise" else 0
        start = START * 1e-9
        self.lines += [f"let high = {start + fast + self.init_high} + 2e4 * {load}",
                       f"let ready = high + {fast + GAP * 1e-9}",
                       f"let at = ready + {max(fast + self.margin, ramp / 2)}"]
        self.drive(self.clock, [(0, 0), (start, 0), (start + fast, vdd), ("high", vdd), (f"high + {fast}", 0)]
                   + self.ramp_points("at", ramp, 0, vdd))
        self.drive(self.data, [(0, (1 - level) * vdd), ("ready", (1 - level) * vdd),
                               (f"ready + {fast}", level * vdd)])
        if self.clear:
            self.hold(self.clear, vdd)
        self.lines.append(f"alter cload_{self.out} = $&{load}")
        self.tran(f"at + {ramp / 2 + settle * 1e-9} + 1e5 * {load}", f"{SEARCH_STEP * 5:.6g}")
        low, high = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        self.lines += ["let after = at - " + f"{ramp / 2}",
                       f"meas tran transition trig v({self.out}) val={low:.6g} td=$&after {edge}=1 "
                       f"targ v({self.out}) val={high:.6g} td=$&after {edge}=1",
                       'set found = "$&transition"', "destroy all", f"let {result} = $found"]

    # SEARCHES

    def search(self, key, trial, predicted, half, floor=None):
        """A bisection to RESOLUTION of the least offset (s) at which trial passes, from a bracket of half width
        half around the predicted value, widened by doubling until its ends fail and pass. An upper end that
        failed becomes the lower one, known to fail, so it is not tried again. Each trial sets ok."""
        resolution = RESOLUTION * 1e-9 * 1.0001
        self.lines += [f"let lo = {predicted} - {half}", f"let hi = {predicted} + {half}", f"let width = 2 * {half}",
                       "let phase = 0", "let tries = 0", "let heldmiss = 0", "let lofails = 0"]
        if floor is not None:
            self.lines += [f"if lo < {floor}", f"let lo = {floor}", "let lofails = 1", "end"]
        self.lines += ["while phase < 3",
                       "if phase = 0", "let offset = hi", "end",
                       "if phase = 1", "let offset = lo", "end",
                       "if phase = 2", "let offset = (lo + hi) / 2", "end"]
        if floor is not None:
            self.lines += [f"if offset <= {floor}", "let ok = 0", "else"]
        trial()
        if floor is not None:
            self.lines.append("end")
        self.lines += ["let tries = tries + 1",
                       "if phase = 2", "if ok = 1", "let hi = offset", "else", "let lo = offset", "end",
                       f"if hi - lo < {resolution}", "let phase = 3", "end", "end",
                       "if phase = 1", "if ok = 1", "let hi = lo", "let lo = lo - width", "let width = 2 * width"]
        if floor is not None:
            self.lines += [f"if lo < {floor}", f"let lo = {floor}", "let lofails = 1", "end"]
        self.lines += ["else", "let phase = 2", f"if hi - lo < {resolution}", "let phase = 3", "end", "end", "end",
                       "if phase = 0", "if ok = 1", "let phase = 1", "if lofails = 1", "let phase = 2", "end",
                       "else", "let lo = hi", "let lofails = 1", "let hi = hi + width", "let width = 2 * width",
                       "end", "end",
                       f"if tries >= {SEARCH_TRIES} | hi > {SEARCH_SPAN} | lo < -{SEARCH_SPAN}", "let phase = 4", "end",
                       "end"]
        fields = ["hi", "lo", "tries", "phase", "heldmiss"]
        number = self.expect("search", key, fields)
        self.echo(number, fields)

    def judge(self, target, decide, stop, held_at, held_level, quiet_from=None):
        """Sets ok from Q: past vdd/2 toward target at decide and at the stop, or, with quiet_from, within GLITCH
        of its rail from then to the stop. Keeps the worst miss of Q's level before the edge in heldmiss. Figures
        leave the tran's plot through the shell's variables, since destroy all takes the plot with it."""
        vdd = self.vdd
        self.lines += [f"meas tran held find v({self.out}) at={self.value(held_at)}",
                       f"let missed = abs(held - {held_level * vdd})"]
        if quiet_from is not None:
            self.lines.append(f"meas tran moved max v({self.out}) from={self.value(quiet_from)} to={self.value(stop)}")
            self.lines += [f"if moved < {GLITCH * vdd}", "let passed = 1", "else", "let passed = 0", "end"]
        else:
            self.find("at_decide", decide)
            self.lines += [f"let out = v({self.out})", "let at_stop = out[length(out) - 1]"]
            compare = ">" if target else "<"
            self.lines += [f"if at_decide {compare} {vdd / 2} & at_stop {compare} {vdd / 2}", "let passed = 1",
                           "else", "let passed = 0", "end"]
        self.lines += ['set passed = "$&passed"', 'set missed = "$&missed"', "destroy all", "let ok = $passed",
                       "let missed = $missed", "if missed > heldmiss", "let heldmiss = missed", "end"]

    def ramp_points(self, at, ramp, level_from, level_to):
        """The two points of a ramp whose 50 percent crossing is at the control expression at."""
        return [(f"{at} - {ramp / 2}", level_from), (f"{at} + {ramp / 2}", level_to)]

    def begin(self, state):
        """A trial starts in the deck's own state, from the levels of the walk: the clock's first point, when Q
        is read as held and when the first edge may start."""
        if state != self.start:
            raise CharacteriseError(f"a trial from {state} in a deck that starts from {self.start}")
        start = START * 1e-9
        return [(0, state[self.clock] * self.vdd)], start / 2, start

    def run_trial(self, stop):
        self.lines.append(f"alter cload_{self.out} = {LOAD_FIRST * 1e-12:.6g}")
        self.tran(stop, f"{SEARCH_STEP}")

    def state(self, clock, data, stored, clear=1):
        state = {self.clock: clock, self.data: data, "q": stored}
        if self.clear:
            state[self.clear] = clear
        return state

    def setup_trial(self, edge, data_slew, clock_slew, reference):
        """Q and D held at the old level with the clock low; D moves to the new level offset before the clock
        edge, and Q must take it."""
        vdd = self.vdd
        old = 0 if edge == "rise" else 1
        data_ramp, clock_ramp = data_slew / 0.6 * 1e-9, clock_slew / 0.6 * 1e-9
        state = self.state(0, old, old)

        def trial():
            clock, held_at, ready = self.begin(state)
            self.lines += [f"let tc = {ready + clock_ramp / 2}",
                           f"if {ready + data_ramp / 2} + offset > tc", f"let tc = {ready + data_ramp / 2} + offset",
                           "end", "let td = tc - offset", f"let tdecide = tc + {1 + DEGRADE} * {reference}",
                           f"let tstop = tdecide + {reference}",
                           f"if td + {data_ramp / 2} + {reference} > tstop",
                           f"let tstop = td + {data_ramp / 2} + {reference}", "end"]
            self.drive(self.clock, clock + self.ramp_points("tc", clock_ramp, 0, vdd))
            self.drive(self.data, [(0, old * vdd)] + self.ramp_points("td", data_ramp, old * vdd, (1 - old) * vdd))
            if self.clear:
                self.hold(self.clear, vdd)
            self.run_trial("tstop")
            self.judge(1 - old, "tdecide", "tstop", held_at, old)
        return state, trial

    def hold_trial(self, edge, data_slew, clock_slew, reference):
        """Q held at the new level, D at the old one with the clock low; D moves back to the new level offset
        after the clock edge, and Q must take the old level."""
        vdd = self.vdd
        new = 1 if edge == "rise" else 0
        data_ramp, clock_ramp = data_slew / 0.6 * 1e-9, clock_slew / 0.6 * 1e-9
        state = self.state(0, 1 - new, new)

        def trial():
            clock, held_at, ready = self.begin(state)
            self.lines += [f"let tc = {ready + clock_ramp / 2}",
                           f"if {ready + data_ramp / 2} - offset > tc", f"let tc = {ready + data_ramp / 2} - offset",
                           "end", "let td = tc + offset", f"let tdecide = tc + {1 + DEGRADE} * {reference}",
                           f"let tstop = tdecide + {reference}",
                           f"if td + {data_ramp / 2} + {reference} > tstop",
                           f"let tstop = td + {data_ramp / 2} + {reference}", "end"]
            self.drive(self.clock, clock + self.ramp_points("tc", clock_ramp, 0, vdd))
            self.drive(self.data, [(0, (1 - new) * vdd)]
                       + self.ramp_points("td", data_ramp, (1 - new) * vdd, new * vdd))
            if self.clear:
                self.hold(self.clear, vdd)
            self.run_trial("tstop")
            self.judge(1 - new, "tdecide", "tstop", held_at, new)
        return state, trial

    def recovery_trial(self, clear_slew, clock_slew, reference):
        """Q held 0 by RESET_B low, D at 1 and the clock low; RESET_B rises offset before the clock edge, which
        must store the 1."""
        vdd = self.vdd
        clear_ramp, clock_ramp = clear_slew / 0.6 * 1e-9, clock_slew / 0.6 * 1e-9
        state = self.state(0, 1, 0, clear=0)

        def trial():
            clock, held_at, ready = self.begin(state)
            self.lines += [f"let tc = {ready + clock_ramp / 2}",
                           f"if {ready + clear_ramp / 2} + offset > tc",
                           f"let tc = {ready + clear_ramp / 2} + offset", "end",
                           "let tr = tc - offset", f"let tdecide = tc + {1 + DEGRADE} * {reference}",
                           f"let tstop = tdecide + {reference}",
                           f"if tr + {clear_ramp / 2} + {reference} > tstop",
                           f"let tstop = tr + {clear_ramp / 2} + {reference}", "end"]
            self.drive(self.clock, clock + self.ramp_points("tc", clock_ramp, 0, vdd))
            self.hold(self.data, vdd)
            self.drive(self.clear, [(0, 0)] + self.ramp_points("tr", clear_ramp, 0, vdd))
            self.run_trial("tstop")
            self.judge(1, "tdecide", "tstop", held_at, 0)
        return state, trial

    def removal_trial(self, clear_slew, clock_slew, reference):
        """Q held 0 by RESET_B low, D at 1 and the clock low; the clock rises and RESET_B rises offset after it.
        Q must stay within GLITCH of VGND."""
        vdd = self.vdd
        clear_ramp, clock_ramp = clear_slew / 0.6 * 1e-9, clock_slew / 0.6 * 1e-9
        state = self.state(0, 1, 0, clear=0)

        def trial():
            clock, held_at, ready = self.begin(state)
            self.lines += [f"let tc = {ready + clock_ramp / 2}",
                           f"if {ready + clear_ramp / 2} - offset > tc",
                           f"let tc = {ready + clear_ramp / 2} - offset", "end",
                           "let tr = tc + offset",
                           f"let tstop = tc + {clock_ramp / 2} + {2 * (1 + DEGRADE)} * {reference}",
                           f"if tr + {clear_ramp / 2} + {2 * reference} > tstop",
                           f"let tstop = tr + {clear_ramp / 2} + {2 * reference}", "end"]
            self.drive(self.clock, clock + self.ramp_points("tc", clock_ramp, 0, vdd))
            self.hold(self.data, vdd)
            self.drive(self.clear, [(0, 0)] + self.ramp_points("tr", clear_ramp, 0, vdd))
            self.run_trial("tstop")
            self.judge(0, None, "tstop - 1e-12", held_at, 0, quiet_from=f"{ready}")
        return state, trial

    def pulse(self, start, width, ramp, level_from, level_to):
        """Points of a pulse from level_from whose 50 percent crossings are start and start + width (control
        expressions); a pulse narrower than its ramp is a triangle that turns at its middle."""
        self.lines += [f"let pulse_a = {start}", f"let pulse_b = pulse_a + {width}",
                       f"let peak = {level_from} + ({level_to} - {level_from}) * (0.5 + {width} / {2 * ramp})",
                       f"if {width} >= {ramp}", f"let peak = {level_to}", "end",
                       f"let turn_a = pulse_a + {ramp / 2}", f"let turn_b = pulse_b - {ramp / 2}",
                       "if turn_b - turn_a < 1e-13", "let turn_a = (pulse_a + pulse_b) / 2 - 5e-14",
                       "let turn_b = turn_a + 1e-13", "end"]
        return [(f"pulse_a - {ramp / 2}", level_from), ("turn_a", "peak"), ("turn_b", "peak"),
                (f"pulse_b + {ramp / 2}", level_from)]

    def clock_high_trial(self, level, clock_slew, reference):
        """Q held at the other level with D at level and the clock low; a clock pulse high for offset must store
        D."""
        vdd = self.vdd
        ramp = clock_slew / 0.6 * 1e-9
        state = self.state(0, level, 1 - level)

        def trial():
            clock, held_at, ready = self.begin(state)
            at = ready + ramp / 2
            clock += self.pulse(f"{at}", "offset", ramp, 0, vdd)
            self.lines += [f"let tdecide = {at} + {1 + DEGRADE} * {reference}", f"let tstop = tdecide + {reference}",
                           f"if {at} + offset + {ramp / 2} + {reference} > tstop",
                           f"let tstop = {at} + offset + {ramp / 2} + {reference}", "end"]
            self.drive(self.clock, clock)
            self.hold(self.data, level * vdd)
            if self.clear:
                self.hold(self.clear, vdd)
            self.run_trial("tstop")
            self.judge(level, "tdecide", "tstop", held_at, 1 - level)
        return state, trial

    def clock_low_trial(self, level, clock_slew, reference):
        """Q held at the other level with D at level and the clock high, so that the master holds Q's level; a
        clock pulse low for offset must let the master take D, which the next rising edge stores."""
        vdd = self.vdd
        ramp = clock_slew / 0.6 * 1e-9
        state = self.state(1, level, 1 - level)

        def trial():
            clock, held_at, ready = self.begin(state)
            at = ready + ramp / 2
            clock += self.pulse(f"{at}", "offset", ramp, vdd, 0)
            self.lines += [f"let tdecide = {at} + offset + {1 + DEGRADE} * {reference}",
                           f"let tstop = tdecide + {reference}"]
            self.drive(self.clock, clock)
            self.hold(self.data, level * vdd)
            if self.clear:
                self.hold(self.clear, vdd)
            self.run_trial("tstop")
            self.judge(level, "tdecide", "tstop", held_at, 1 - level)
        return state, trial

    def clear_low_trial(self, clear_slew, clock_level, reference):
        """Q held 1 with D at 1 and the clock at clock_level; RESET_B low for offset must clear it for good."""
        vdd = self.vdd
        ramp = clear_slew / 0.6 * 1e-9
        state = self.state(clock_level, 1, 1)

        def trial():
            clock, held_at, ready = self.begin(state)
            at = ready + ramp / 2
            clear = [(0, vdd)] + self.pulse(f"{at}", "offset", ramp, vdd, 0)
            self.lines += [f"let tdecide = {at} + {1 + DEGRADE} * {reference}", f"let tstop = tdecide + {reference}",
                           f"if {at} + offset + {ramp / 2} + {2 * reference} > tstop",
                           f"let tstop = {at} + offset + {ramp / 2} + {2 * reference}", "end"]
            self.drive(self.clock, clock + [(1, clock_level * vdd)])
            self.hold(self.data, vdd)
            self.drive(self.clear, clear)
            self.run_trial("tstop")
            self.judge(0, "tdecide", "tstop", held_at, 1)
        return state, trial


def walk(states, clock, data, clear):
    """Moves of the inputs, as (pin, level) with None marking where a state is read, that take a register through
    every state. The clock moves only while D already has the level that Q must hold, and the clear is raised only
    with Q at 0, so every move stores what the state names."""
    levels = {clock: 0, data: 0, clear: 1}
    moves, stored = [], None

    def move(pin, level):
        if levels[pin] != level:
            moves.append((pin, level))
            levels[pin] = level

    for state in states:
        if clear and not state[clear]:
            move(clear, 0)
            stored = 0
        else:
            if clear:
                move(clear, 1)
            if stored != state["q"]:
                if levels[clock]:
                    move(data, stored)
                    move(clock, 0)
                move(data, state["q"])
                move(clock, 1)
                stored = state["q"]
            if levels[clock] != state[clock]:
                move(data, stored)
        move(clock, state[clock])
        move(data, state[data])
        moves.append((None, state))
    return moves


class LeakageDeck(Deck):
    """Leakage by state from one operating point of a copy of the cell for each state, each with its own supply
    and inputs, and every internal node set near the levels that a transient left it at. A transient's currents at
    rest stray by hundreds of picoamperes at any usable step, far above the leakage, and an operating point alone
    picks either level of a latch."""

    def __init__(self, circuit, states, nodes, levels):
        super().__init__(circuit)
        self.states, self.nodes, self.levels = states, nodes, levels
        register = self.cell.register
        self.pins = [node(pin) for pin in (register.clock, register.next_state, register.clear) if pin]
        self.out = node(self.cell.outputs[0][0])

    def text(self, root):
        cell, corner, vdd = self.cell, self.circuit.corner, self.vdd
        ports = subcircuit_ports(self.circuit.netlist, cell.name)
        lines = [f"{cell.name} at {corner['name']}, leakage by state", "", "* MODELS",
                 *model_lines(corner["process"], root), f".include {self.circuit.netlist.resolve()}",
                 f".temp {corner['temp']}", "", "* ONE COPY A STATE", "vgnd vgnd 0 0"]
        for index, state in enumerate(self.states):
            nets = {"VPWR": f"vpwr_{index}", "VPB": f"vpwr_{index}", "VGND": "vgnd", "VNB": "vgnd"}
            lines.append(f"vpwr_{index} vpwr_{index} 0 {vdd}")
            lines += [f"v_{pin}_{index} {pin}_{index} 0 {vdd * state[pin]}" for pin in self.pins]
            lines.append(f"xcell_{index} {' '.join(nets.get(port, f'{node(port)}_{index}') for port in ports)} "
                         f"{cell.name}")
            lines += [f".nodeset v(xcell_{index}.{name})={level:.6g}"
                      for name, level in zip(self.nodes, self.levels[index])]
        lines += ["", ".control", "set noaskquit", f"option gmin={LEAKAGE_GMIN}", "op"]
        for index, state in enumerate(self.states):
            powers = [f"{vdd} * i(vpwr_{index})"] + [f"{vdd * state[pin]} * i(v_{pin}_{index})" for pin in self.pins]
            lines += [f"let supply = -({' + '.join(powers)})", f"let level = v({self.out}_{index})",
                      f'echo "result {index} $&supply $&level"']
        lines += [f"option gmin={GMIN}", 'echo "result end"', ".endc", ".end"]
        for index, state in enumerate(self.states):
            self.expect("leakage", state, ["supply", "level"])
        return "\n".join(lines) + "\n"


def internal_nodes(netlist, name):
    """The nets of a subcircuit that are not its ports, in the order they first appear."""
    parsed = read_netlist(netlist.read_text(), name)
    return [net for net in parsed.nets() if net not in parsed.ports]


# PLAN

@dataclass(frozen=True)
class Plan:
    """Times of a register's runs at one corner, in ns, from its references at the lightest load: the slowest
    CLK to Q and clear at the fastest slew, where the edges that only set a state are, and Q's transition."""
    slowest: float
    transition: float
    largest: float                      # pF, Q's largest load

    def times(self):
        """How long the first edge holds the clock high, and the setup margin of an edge that only sets D."""
        return (self.slowest + 4 * self.transition, 1.5 * self.slowest)

    def settle(self, load):
        """How long Q is given to settle after an edge: its slowest delay and four of its transitions at the
        load, taken as growing in proportion from the lightest load to max_transition at the largest."""
        return 2 * self.slowest + 4 * self.expected(load)

    def expected(self, load):
        share = (load - LOAD_FIRST) / (self.largest - LOAD_FIRST)
        return self.transition + (MAX_TRANSITION - self.transition) * min(max(share, 0), 1)

    def step(self, load):
        """Largest internal step of a table point, in s: Q's expected transition over STEPS_PER_TRANSITION, and
        never more than SEARCH_STEP. The latch nodes flip inside a slow clock ramp, where no breakpoint makes
        ngspice shorten its step, and as fast at any load as the cell's own gates, so the bound that resolves them
        in the searches holds at every slew and load."""
        return max(STEP[1], min(self.expected(load) * 1e-9 / STEPS_PER_TRANSITION, SEARCH_STEP))


# STATES

def leakage_states(cell):
    """Every state of a register's inputs and stored bit, as dicts of pin (lower case) to level and q; the
    clear holds Q at 0."""
    register = cell.register
    clock, data, clear = node(register.clock), node(register.next_state), node(register.clear)
    states = []
    for stored, clock_level, data_level in product((0, 1), repeat=3):
        state = {clock: clock_level, data: data_level, "q": stored}
        if clear:
            state[clear] = 1
        states.append(state)
    if clear:
        states += [{clock: clock_level, data: data_level, clear: 0, "q": 0}
                   for clock_level, data_level in product((0, 1), repeat=2)]
    return states


def when(cell, state):
    """A leakage state as Liberty's when: the inputs in the cell's order, then the output as the stored bit."""
    names = [*cell.inputs, cell.outputs[0][0]]
    levels = [state.get(node(pin), 1) for pin in cell.inputs] + [state["q"]]
    return "&".join(name if level else f"!{name}" for name, level in zip(names, levels))


# RESULTS

def held(cell, what, found, level, vdd):
    if abs(found - level * vdd) > SETTLED * vdd:
        raise CharacteriseError(f"{cell.name}: Q sits at {found:.4g} V {what}, not at {level * vdd:.4g} V")


def constraint_value(cell, key, value, vdd):
    """A search's result in ns; one that did not close its bracket to RESOLUTION, or whose set state was off its
    rail, fails."""
    if value["phase"] != 3 or not value["hi"] - value["lo"] <= RESOLUTION * 1e-9 * 1.001:
        raise CharacteriseError(f"{cell.name}: the search for {' '.join(map(str, key))} did not close in "
                                f"{value['tries']:.0f} tries (bracket {value['lo'] * 1e9:.4g} to "
                                f"{value['hi'] * 1e9:.4g} ns)")
    if value["heldmiss"] > SETTLED * vdd:
        raise CharacteriseError(f"{cell.name}: Q was {value['heldmiss']:.4g} V off its rail before a trial of "
                                f"{' '.join(map(str, key))}")
    return value["hi"] * 1e9


def worst(values):
    """The greatest of values from several states; none fails."""
    if not values:
        raise CharacteriseError("no state was simulated")
    return max(values)


# RUN

def references(deck, cell, slews):
    """CLK to Q at each clock slew of the constraint grid, and the clear at each data slew in both clock states,
    at the lightest load."""
    data_slews, clock_slews = slews
    for index, slew in enumerate(clock_slews):
        deck.clock_edges(index, slew, LOAD_FIRST * 1e-12, SEARCH_STEP, 3.0, kind="reference")
    if cell.register.clear:
        for index, slew in enumerate(data_slews):
            deck.clear_edges(index, slew, LOAD_FIRST * 1e-12, SEARCH_STEP, 3.0, kind="clear_reference")


def reference_values(cell, runs, values, vdd):
    found = {"rise": {}, "fall": {}, "clear": {}, "transition": []}
    for number, (kind, key, _) in enumerate(runs):
        value = values[number]
        if kind == "reference":
            clock_checks(cell, value, vdd)
            found["rise"][key], found["fall"][key] = value["rise_delay"] * 1e9, value["fall_delay"] * 1e9
            found["transition"] += [value["rise_transition"] * 1e9, value["fall_transition"] * 1e9]
        elif kind == "clear_reference":
            clear_checks(cell, value, vdd)
            found["clear"][key] = {1: value["high_delay"] * 1e9, 0: value["low_delay"] * 1e9}
    return found


def largest_load(cell, searches):
    """Q's largest load in pF, the least of its edges' searches; a search that ended off max_transition fails."""
    if not searches:
        raise CharacteriseError(f"{cell.name}: no search for Q's largest load was run")
    for value in searches:
        if abs(value["transition"] * 1e9 - MAX_TRANSITION) > SIZING_TOLERANCE * MAX_TRANSITION:
            raise CharacteriseError(f"{cell.name}: the search for Q's largest load ended at "
                                    f"{value['transition'] * 1e9:.4g} ns, not {MAX_TRANSITION} ns")
    return min(value["load"] * 1e12 for value in searches)


def clock_checks(cell, value, vdd):
    held(cell, "with D at 0 before the rising edge", value["held_low"], 0, vdd)
    held(cell, "with D at 0 after storing a 1", value["held_high"], 1, vdd)
    held(cell, "after storing a 0", value["final"], 0, vdd)


def clear_checks(cell, value, vdd):
    for name, level in (("high", "high"), ("low", "low")):
        if f"{name}_held" in value:
            held(cell, f"with D at 1 and CLK {level} before RESET_B falls", value[f"{name}_held"], 1, vdd)
    held(cell, "after RESET_B fell", value["final"], 0, vdd)


def clear_levels(reference):
    """The clock levels at which the clear is tabled: those whose reference delay comes within 10 percent of the
    slowest at some slew. The other level can't be the slowest side state at any table point between them."""
    return tuple(level for level in (1, 0)
                 if any(pair[level] >= 0.9 * max(pair.values()) for pair in reference["clear"].values()))


def state_key(state):
    return tuple(sorted(state.items()))


def searches(circuit, plan, cell, slews, reference, nodes, levels):
    """Setup and hold of each D edge, recovery and removal of the clear, over data slews by clock slews, and the
    pulse widths, in one deck for each state that trials start from. Each bracket is centred where its neighbours
    in the table put it."""
    data_slews, clock_slews = slews
    decks = {}

    def deck_for(make):
        state, _ = make(RegisterDeck(circuit, plan.times()))
        key = state_key(state)
        if key not in decks:
            decks[key] = RegisterDeck(circuit, plan.times(), start=state, nodes=nodes, levels=levels[key])
        deck = decks[key]
        return deck, make(deck)[1]

    tables = []
    for edge in ("rise", "fall"):
        old_edge = "fall" if edge == "rise" else "rise"
        tables.append((("setup", edge), lambda deck, i, j, e=edge: deck.setup_trial(
            e, data_slews[i], clock_slews[j], reference[e][j] * 1e-9)))
        tables.append((("hold", edge), lambda deck, i, j, e=edge, o=old_edge: deck.hold_trial(
            e, data_slews[i], clock_slews[j], reference[o][j] * 1e-9)))
    if cell.register.clear:
        tables.append((("recovery", "rise"), lambda deck, i, j: deck.recovery_trial(
            data_slews[i], clock_slews[j], reference["rise"][j] * 1e-9)))
        tables.append((("removal", "rise"), lambda deck, i, j: deck.removal_trial(
            data_slews[i], clock_slews[j], reference["rise"][j] * 1e-9)))
    guess, half = 0.1e-9, 0.128e-9
    for (kind, edge), make in tables:
        tag = f"{kind}_{edge}"
        for i, j in product(range(len(data_slews)), range(len(clock_slews))):
            if i and j:
                predicted = f"f_{tag}_{i - 1}_{j} + f_{tag}_{i}_{j - 1} - f_{tag}_{i - 1}_{j - 1}"
            elif i or j:
                predicted = f"f_{tag}_{i - 1}_{j}" if i else f"f_{tag}_{i}_{j - 1}"
            else:
                predicted = f"{guess}"
            deck, trial = deck_for(lambda deck: make(deck, i, j))
            deck.search((kind, edge, i, j), trial, predicted, 10e-12 if i or j else half)
            deck.lines.append(f"let f_{tag}_{i}_{j} = hi")
    slowest = max(reference["rise"].values())
    pulses = []
    for level, edge in ((1, "rise"), (0, "fall")):
        pulses += [(("pulse", f"clock_high_{level}"), clock_slews, lambda deck, j, l=level, e=edge:
                    deck.clock_high_trial(l, clock_slews[j], reference[e][j] * 1e-9)),
                   (("pulse", f"clock_low_{level}"), clock_slews, lambda deck, j, l=level, e=edge:
                    deck.clock_low_trial(l, clock_slews[j], reference[e][j] * 1e-9))]
    if cell.register.clear:
        for level in (1, 0):
            pulses.append((("pulse", f"clear_low_{level}"), data_slews, lambda deck, i, c=level:
                           deck.clear_low_trial(data_slews[i], c, reference["clear"][i][c] * 1e-9)))
    for (kind, name), axis, make in pulses:
        for index in range(len(axis)):
            predicted = f"f_{name}_{index - 1}" if index else f"{slowest * 1e-9}"
            deck, trial = deck_for(lambda deck: make(deck, index))
            deck.search((kind, name, index), trial, predicted, 10e-12 if index else slowest * 0.5e-9, floor=1e-12)
            deck.lines.append(f"let f_{name}_{index} = hi")
    return list(decks.values())


def run(cell, corner, netlist, runs, slews, shares):
    """A register at one corner: references, largest load, leakage by state, CLK to Q (and clear) tables with
    their energies, each input's energy and capacitance with Q quiet, then the constraint searches."""
    vdd = corner["vdd"]
    circuit = Circuit(cell, corner, netlist)
    constraint = cell.constraint

    deck = RegisterDeck(circuit)
    references(deck, cell, constraint)
    deck.sizing(4.0)
    values = runs.simulate("cell", deck)
    reference = reference_values(cell, deck.runs, values, vdd)
    largest = largest_load(cell, [value for number, value in values.items() if deck.runs[number][0] == "sizing"])
    slowest = max([reference["rise"][0], reference["fall"][0], *reference["clear"].get(0, {}).values()])
    plan = Plan(slowest, min(reference["transition"]), largest)

    states, nodes = leakage_states(cell), internal_nodes(netlist, cell.name)
    deck = RegisterDeck(circuit, plan.times())
    deck.state_walk(states, nodes, plan.settle(LOAD_FIRST))
    values = runs.simulate("states", deck)
    levels = {}
    for number, value in values.items():
        state = deck.runs[number][1]
        held(cell, f"after the walk to {when(cell, state)}", value["level"], state["q"], vdd)
        levels[state_key(state)] = [value[f"node_{index}"] for index in range(len(nodes))]
    runs.simulate("leakage", LeakageDeck(circuit, states, nodes, [levels[state_key(state)] for state in states]))

    deck = RegisterDeck(circuit, plan.times())
    loads = grid_loads(shares, largest)
    cleared = clear_levels(reference) if cell.register.clear else ()
    for i, slew in enumerate(slews):
        deck.quiet_edges(i, slew, plan.settle(LOAD_FIRST))
        for j, load in enumerate(loads):
            deck.clock_edges((i, j), slew, load * 1e-12, plan.step(load), plan.settle(load))
            if cell.register.clear:
                deck.clear_edges((i, j), slew, load * 1e-12, plan.step(load), plan.settle(load), cleared)
    deck.quiet_edges("capacitance", CAPACITANCE_SLEW, plan.settle(LOAD_FIRST))
    runs.simulate("tables", deck)

    for index, deck in enumerate(searches(circuit, plan, cell, constraint, reference, nodes, levels)):
        runs.simulate(f"constraints_{index}", deck)
    return results(cell, corner, runs, slews, shares, loads, largest, reference)


def results(cell, corner, runs, slews, shares, loads, largest, reference):
    vdd = corner["vdd"]
    register = cell.register
    clock, data, clear = node(register.clock), node(register.next_state), node(register.clear)
    found = {"cell": cell.name, "corner": corner["name"], "slews": list(slews), "shares": list(shares),
             "loads": {cell.outputs[0][0]: loads}, "largest": {cell.outputs[0][0]: largest},
             "constraint": [list(axis) for axis in cell.constraint], "reference": reference, "leakage": {},
             "register": {}}
    leakage, quiet, clocked, cleared, searched = {}, {}, {}, {}, {}
    for number, (kind, key, _) in enumerate(runs.runs):
        value = runs.values[number]
        if kind == "leakage":
            held(cell, f"in leakage state {when(cell, key)}", value["level"], key["q"], vdd)
            leakage[when(cell, key)] = value["supply"]
        elif kind == "quiet":
            quiet[key] = value
        elif kind == "clock":
            clock_checks(cell, value, vdd)
            clocked[key] = value
        elif kind == "clear":
            clear_checks(cell, value, vdd)
            cleared[key] = value
        elif kind == "search":
            searched[key] = constraint_value(cell, key, value, vdd)
    found["leakage"] = leakage
    average = sum(leakage.values()) / len(leakage)

    # Input energy and capacitance with Q quiet
    pins = [(register.clock, ("clk0", "clk1")), (register.next_state, ("data",))]
    if clear:
        pins.append((register.clear, ("clear",)))
    energy, capacitance = {}, {}
    for pin, names in pins:
        for edge in ("rise", "fall"):
            per_slew = []
            for i in range(len(slews)):
                value = quiet[i]
                for name in names:
                    level = 1 if name == "clk1" else 0
                    held(cell, f"after {pin} {edge}s with Q quiet", value[f"{name}_{edge}_q"], level, vdd)
                per_slew.append(sum(-vdd * value[f"{name}_{edge}_supply"] - average * value[f"{name}_{edge}_window"]
                                    for name in names) / len(names) * 1e12)
            energy.setdefault(pin, {})[edge] = per_slew
            value = quiet["capacitance"]
            capacitance.setdefault(pin, {})[edge] = worst([abs(value[f"{name}_{edge}_charge"]) / vdd * 1e12
                                                           for name in names])
    found["capacitance"] = capacitance
    found["register"]["pin_energy"] = energy

    # CLK to Q and clear, less the input's own energy with Q quiet
    output = {}
    for edge in ("rise", "fall"):
        table = [[None] * len(loads) for _ in slews]
        for (i, j), value in clocked.items():
            check_point(slews[i], value["load"] * 1e12, largest * (1 + 1e-5))
            spent = -vdd * value[f"{edge}_supply"] - average * value[f"{edge}_window"]
            if edge == "rise":
                spent -= value["load"] * vdd ** 2
            table[i][j] = [value[f"{edge}_delay"] * 1e9, value[f"{edge}_transition"] * 1e9,
                           spent * 1e12 - energy[register.clock]["rise"][i]]
        output[edge] = table
    found["register"]["clock"] = output
    if clear:
        table = [[None] * len(loads) for _ in slews]
        for (i, j), value in cleared.items():
            check_point(slews[i], value["load"] * 1e12, largest * (1 + 1e-5))
            points = []
            for state in ("high", "low"):
                if f"{state}_delay" not in value:
                    continue
                spent = -vdd * value[f"{state}_supply"] - average * value[f"{state}_window"]
                points.append((value[f"{state}_delay"] * 1e9, value[f"{state}_transition"] * 1e9,
                               spent * 1e12 - energy[register.clear]["fall"][i]))
            table[i][j] = list(slowest_state(points))
        found["register"]["clear"] = table

    # Constraints
    data_slews, clock_slews = cell.constraint
    constraints = {}
    for key, value in searched.items():
        if key[0] == "pulse":
            constraints.setdefault(f"pulse {key[1]}", [None] * (len(clock_slews)))[key[2]] = value
        else:
            kind, edge, i, j = key
            constraints.setdefault(f"{kind} {edge}", [[None] * len(clock_slews) for _ in data_slews])[i][j] = value
    names = ["clock_high", "clock_low"] + (["clear_low"] if clear else [])
    for name in names:
        constraints[f"pulse {name}"] = [worst(pair) for pair in zip(constraints.pop(f"pulse {name}_1"),
                                                                     constraints.pop(f"pulse {name}_0"))]
    found["register"]["constraints"] = constraints
    return found


def slowest_state(points):
    """The (delay, transition, energy) of the state with the greatest delay; a tie keeps the first."""
    if not points:
        raise CharacteriseError("no state was simulated")
    return max(points, key=lambda point: point[0])


# LIBERTY

def liberty_entry(cell, found, entry):
    """The register's part of its Liberty cell: the ff group, its pins' energy, capacitance and constraints, and
    Q's CLK to Q and clear arcs."""
    register = cell.register
    tables = found["register"]
    constraints = tables["constraints"]
    data_slews, clock_slews = found["constraint"]
    output = cell.outputs[0][0]
    entry["register"] = {"clocked_on": register.clock, "next_state": register.next_state,
                         "clear": f"!{register.clear}" if register.clear else ""}
    entry["leakage"] = list(found["leakage"].items())
    inputs = []
    for pin in cell.inputs:
        capacitance = found["capacitance"][pin]
        energy = tables["pin_energy"][pin]
        described = {"name": pin, "clock": pin == register.clock, "rise_capacitance": capacitance["rise"],
                     "fall_capacitance": capacitance["fall"],
                     "capacitance": (capacitance["rise"] + capacitance["fall"]) / 2, "max_transition": MAX_TRANSITION,
                     "energy": {"slews": found["slews"], "rise": energy["rise"], "fall": energy["fall"]},
                     "constraints": []}
        if pin == register.clock:
            described["constraints"].append({"type": "min_pulse_width", "related": pin, "slews": clock_slews,
                                             "rise": constraints["pulse clock_high"],
                                             "fall": constraints["pulse clock_low"]})
        elif pin == register.next_state:
            for kind in ("setup", "hold"):
                described["constraints"].append({"type": f"{kind}_rising", "related": register.clock,
                                                 "slews": data_slews, "related_slews": clock_slews,
                                                 "rise": constraints[f"{kind} rise"],
                                                 "fall": constraints[f"{kind} fall"]})
        else:
            for kind in ("recovery", "removal"):
                described["constraints"].append({"type": f"{kind}_rising", "related": register.clock,
                                                 "slews": data_slews, "related_slews": clock_slews,
                                                 "rise": constraints[f"{kind} rise"]})
            described["constraints"].append({"type": "min_pulse_width", "related": pin, "slews": data_slews,
                                             "fall": constraints["pulse clear_low"]})
        inputs.append(described)
    entry["inputs"] = inputs
    loads = found["loads"][output]
    arc = {"pin": register.clock, "sense": "non_unate", "type": "rising_edge", "slews": found["slews"],
           "loads": loads}
    for edge in ("rise", "fall"):
        table = tables["clock"][edge]
        arc[f"cell_{edge}"] = [[point[0] for point in line] for line in table]
        arc[f"{edge}_transition"] = [[point[1] for point in line] for line in table]
        arc[f"{edge}_power"] = [[point[2] for point in line] for line in table]
    arcs = [arc]
    if register.clear:
        table = tables["clear"]
        arcs.append({"pin": register.clear, "sense": "positive_unate", "type": "clear", "slews": found["slews"],
                     "loads": loads, "cell_fall": [[point[0] for point in line] for line in table],
                     "fall_transition": [[point[1] for point in line] for line in table],
                     "fall_power": [[point[2] for point in line] for line in table]})
    entry["outputs"] = [{"name": output, "function": "IQ", "arcs": arcs, "max_capacitance": found["largest"][output],
                         "max_transition": MAX_TRANSITION}]
    return entry
