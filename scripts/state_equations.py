"""Class-AB state equations of the four ronzgf sections, solved for the cross-coupling factor K (g = K Io)."""

import sys

import numpy as np

IO = 1.5  # nA
IB = 3.0  # nA, splitter bias
F0 = 3.73e3
ZERO = 0.1  # IZ/Io of the 2P1Z section
SECTIONS = 4
STEP_ERROR = 0.045
TERMS = ("cross", "io", "input", "feedback", "damping")
HARMONICS = 9

MIXES = {
    "1": (1, 1, 1, 1),
    "2": (2, 2, 2, 2),
    "4": (4, 4, 4, 4),
    "8": (8, 8, 8, 8),
    "1,2,4,4": (1, 2, 4, 4),
    "1,4,4,4": (1, 4, 4, 4),
}

# Q, peak input (nA), cycles run, cycles measured, steps a cycle
DRIVES = {"q1": (1.0, 200.0, 12, 4, 1024), "q5": (5.0, 20.0, 24, 4, 2048)}

# State layout on the last axis: upper x1, upper x2, lower x1, lower x2.
# Time is in units of 1/w0, so a half's rate factor is 1 + its Io error.
HALVES = ((0, 0, 2), (1, 2, 0))
ZEROS = np.array([0.0] * (SECTIONS - 1) + [ZERO])


def response(frequency, q):
    s = 1j * frequency / F0
    section = 1 / (s**2 + s / q + 1)
    return section**4 * (s + ZERO)


def centre_frequency(q):
    grid = np.linspace(0.3 * F0, 1.5 * F0, 24001)
    gain = np.log(np.abs(response(grid, q)))
    at = np.argmax(gain)
    y0, y1, y2 = gain[at - 1 : at + 2]
    return grid[at] + 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2) * (grid[1] - grid[0])


def splitter(current):
    upper = 0.5 * (current + np.sqrt(current**2 + 4 * IB**2))
    return upper, IB**2 / upper


def section_inputs(state, applied):
    return np.concatenate([applied[:, None, :], state[:, :-1][:, :, [1, 3]]], axis=1)


def factors(errors, half):
    return [1 + errors[:, half, k, :] for k in range(len(TERMS))]


def derivative(state, applied, q, g, errors):
    """Rates of every state; errors is (case, half, term, section)."""
    inputs = section_inputs(state, applied)
    result = np.empty_like(state)
    for half, own, other in HALVES:
        cross, rate, gain_in, feedback, damping = factors(errors, half)
        x1, x2 = state[..., own], state[..., own + 1]
        y1, y2 = state[..., other], state[..., other + 1]
        u, v = inputs[..., half], inputs[..., 1 - half]
        result[..., own] = rate * (-damping * x1 / q + feedback * y2 + gain_in * u - cross * x1 * y1 / g)
        result[..., own + 1] = rate * (x1 - cross * x2 * y2 / g + ZEROS * v)
    return result


def jacobian(state, q, g, errors):
    cases = state.shape[0]
    block = np.zeros(state.shape + (4,))
    link = np.zeros(state.shape + (4,))
    for half, own, other in HALVES:
        cross, rate, gain_in, feedback, damping = factors(errors, half)
        x1, x2 = state[..., own], state[..., own + 1]
        y1, y2 = state[..., other], state[..., other + 1]
        block[..., own, own] = rate * (-damping / q - cross * y1 / g)
        block[..., own, other] = -rate * cross * x1 / g
        block[..., own, other + 1] = rate * feedback
        block[..., own + 1, own] = rate
        block[..., own + 1, own + 1] = -rate * cross * y2 / g
        block[..., own + 1, other + 1] = -rate * cross * x2 / g

        # a section's inputs are the x2 of both halves of the section before
        link[..., own, own + 1] = rate * gain_in
        link[..., own + 1, other + 1] = rate * ZEROS

    matrix = np.zeros((cases, SECTIONS, 4, SECTIONS, 4))
    for s in range(SECTIONS):
        matrix[:, s, :, s, :] = block[:, s]
        if s:
            matrix[:, s, :, s - 1, :] = link[:, s]
    return matrix.reshape(cases, 4 * SECTIONS, 4 * SECTIONS)


def quiescent(q, gains):
    """Rest states x1, x2 of each section with no input, both halves alike (nA)."""
    rest = np.empty((len(gains), SECTIONS, 2))
    for case, k_list in enumerate(gains):
        u = IB
        for s, k in enumerate(k_list):
            g = k * IO
            low, high = 1e-6, 1e6
            for _ in range(200):
                x1 = np.sqrt(low * high)
                x2 = np.sqrt(g * (x1 + ZEROS[s] * u))
                if x1 / q + x1**2 / g - x2 - u > 0:
                    high = x1
                else:
                    low = x1
            rest[case, s] = x1, x2
            u = x2
    return rest


class Run:
    """One drive applied to a batch of cases from rest, sampled on a fixed grid."""

    def __init__(self, q, peak, cycles, measured, steps, gains, errors):
        self.q, self.peak = q, peak
        self.cases = len(gains)
        self.frequency = centre_frequency(q)
        self.omega = self.frequency / F0
        self.h = 2 * np.pi / (self.omega * steps)
        self.g = np.asarray(gains, float) * IO
        self.errors = errors
        self.total = cycles * steps
        self.window = measured * steps
        self.rest = quiescent(q, gains)
        self.start = np.concatenate([self.rest, self.rest], axis=2)

    def drive(self, time):
        return np.stack(splitter(np.full(self.cases, self.peak * np.sin(self.omega * time))), axis=1)

    def rates(self, state, time):
        return derivative(state, self.drive(time), self.q, self.g, self.errors)

    def spectrum(self, output):
        phase = self.omega * self.h * np.arange(self.total - self.window + 1, self.total + 1)
        lines = [2 * np.mean(output * np.exp(-1j * k * phase), axis=1) for k in range(1, HARMONICS + 1)]
        magnitude = np.abs(np.array(lines))
        thd = np.sqrt(np.sum(magnitude[1:] ** 2, axis=0)) / magnitude[0]
        return thd, magnitude[1] / magnitude[0]

    def linear(self):
        """Trapezoidal rule with Newton in the currents themselves.

        The rule is linear in the states, so the cross-coupling terms cancel
        in y exactly and the THD left is rounding and Newton's tolerance. A
        step that would take a state below zero is halved until it holds.
        """
        state = self.start.copy()
        rates = self.rates(state, 0.0)
        output = np.empty((self.cases, self.window))
        floor = np.full(state.shape, np.inf)
        for n in range(self.total):
            state, rates = self.advance(state, rates, n * self.h, self.h)
            if n >= self.total - self.window:
                output[:, n - (self.total - self.window)] = state[:, -1, 0] - state[:, -1, 2]
                floor = np.minimum(floor, state)
        return floor, *self.spectrum(output)

    def advance(self, state, rates, time, step, depth=0):
        result = self.trapezoid(state, rates, time + step, step)
        if result is not None:
            return result
        if depth == 12:
            raise RuntimeError(f"no step keeps the states positive at t = {time:.4g}/w0")
        middle = self.advance(state, rates, time, step / 2, depth + 1)
        return self.advance(*middle, time + step / 2, step / 2, depth + 1)

    def trapezoid(self, state, rates, time, step):
        identity = np.eye(4 * SECTIONS)
        applied = self.drive(time)
        new = state.copy()
        for _ in range(40):
            rate = derivative(new, applied, self.q, self.g, self.errors)
            residual = (new - state - 0.5 * step * (rates + rate)).reshape(self.cases, -1)
            matrix = identity - 0.5 * step * jacobian(new, self.q, self.g, self.errors)
            change = np.linalg.solve(matrix, residual[..., None])[..., 0].reshape(new.shape)
            new = new - change
            if np.any(new <= 0):
                return None
            if np.max(np.abs(change) / new) < 1e-12:
                return new, derivative(new, applied, self.q, self.g, self.errors)
        return None

    def logarithmic(self):
        """BDF2 with Newton in the log of the currents, for the floors.

        An off half driven by a large on half decays at many times w0, which
        the trapezoidal rule hardly damps. BDF2 damps it and the log keeps
        every state positive, but the cancellation in y is then only as good
        as the step, so linearity is read from the linear run.
        """
        identity = np.eye(4 * SECTIONS)
        shape = self.start.shape
        older, old = None, np.log(self.start)
        floor = np.full(shape, np.inf)
        for n in range(1, self.total + 1):
            applied = self.drive(n * self.h)
            if older is None:
                base, weight, new = old, self.h, old.copy()
            else:
                base, weight, new = (4 * old - older) / 3, 2 * self.h / 3, 2 * old - older
            for _ in range(40):
                x = np.exp(new)
                rate = derivative(x, applied, self.q, self.g, self.errors) / x
                flat = x.reshape(self.cases, -1)
                matrix = jacobian(x, self.q, self.g, self.errors) * flat[:, None, :] / flat[:, :, None]
                matrix[:, np.arange(4 * SECTIONS), np.arange(4 * SECTIONS)] -= rate.reshape(self.cases, -1)
                residual = (new - base - weight * rate).reshape(self.cases, -1)
                change = np.linalg.solve(identity - weight * matrix, residual[..., None])[..., 0]
                new = new - change.reshape(shape)
                if np.max(np.abs(change)) < 1e-12:
                    break
            older, old = old, new
            if n > self.total - self.window:
                floor = np.minimum(floor, np.exp(new))
        return floor


def error_cases(gains):
    """Nominal, one term of the upper half in every section, and one term of one half in one section."""
    cases, labels, errors = [], [], []
    for name, k_list in gains.items():
        blank = np.zeros((2, len(TERMS), SECTIONS))
        cases.append(k_list)
        labels.append((name, "nominal", None, None))
        errors.append(blank)
        for term in range(len(TERMS)):
            step = blank.copy()
            step[0, term, :] = STEP_ERROR
            cases.append(k_list)
            labels.append((name, "every", term, None))
            errors.append(step)
            for half in range(2):
                for s in range(SECTIONS):
                    step = blank.copy()
                    step[half, term, s] = STEP_ERROR
                    cases.append(k_list)
                    labels.append((name, "one", term, (half, s)))
                    errors.append(step)
    return cases, labels, np.array(errors)


def table(header, rows):
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()


def main():
    failed = []
    names = list(MIXES)
    gains = [MIXES[name] for name in names]
    nominal = np.zeros((len(names), 2, len(TERMS), SECTIONS))
    print(f"Io {IO} nA, Ib {IB} nA, f0 {F0 / 1e3} kHz\n")

    # floors of the off half
    runs = {}
    for drive, (q, peak, cycles, measured, steps) in DRIVES.items():
        coarse = Run(q, peak, cycles, measured, steps, gains, nominal)
        fine = Run(q, peak, cycles, measured, 2 * steps, gains, nominal)
        runs[drive] = coarse
        floor = coarse.logarithmic().min(axis=2)
        drift = np.abs(fine.logarithmic().min(axis=2) / floor - 1).max(axis=1)
        header = ["K by section", "section 1", "section 2", "section 3", "section 4", f"change at {2 * steps} steps"]
        rows = [[name] + [f"{1e3 * f:.3g}" for f in floor[i]] + [f"{100 * drift[i]:.2f}%"]
                for i, name in enumerate(names)]
        for i, name in enumerate(names):
            if drift[i] > 0.01:
                failed.append(f"a floor moves {100 * drift[i]:.2f}% on halving the step, K = {name}, Q = {q:g}")

        # linearity only where the trapezoidal rule needs no halved steps
        if drive == "q1":
            linear_floor, thd, _ = coarse.linear()
            agreement = np.abs(linear_floor.min(axis=2) / floor - 1).max(axis=1)
            header += ["trapezoidal run", "THD of y"]
            for i, name in enumerate(names):
                rows[i] += [f"{100 * agreement[i]:.2f}%", f"{thd[i]:.1e}"]
                if thd[i] > 1e-6:
                    failed.append(f"THD of y is {thd[i]:.2e} with no error, K = {name}, Q = {q:g}")

        print(f"Lowest state of each section (pA), Q = {q:g}, {peak:g} nA peak at {coarse.frequency / 1e3:.3f} kHz, "
              f"BDF2 at {steps} steps a cycle, against {2 * steps}")
        table(header, rows)

    # quiescent states
    for drive, run in runs.items():
        print(f"Quiescent states at Q = {run.q:g}, x1 / x2 of one half (nA)")
        rows = []
        for i, name in enumerate(names):
            rows.append([name] + [f"{x1:.2f} / {x2:.2f}" for x1, x2 in run.rest[i]]
                        + [f"{2 * run.rest[i].sum():.1f}"])
        table(["K by section", "section 1", "section 2", "section 3", "section 4", "all 16 states"], rows)

    # HD2 from one term's error
    q, peak, cycles, measured, steps = DRIVES["q1"]
    cases, labels, errors = error_cases(MIXES)
    _, _, hd2 = Run(q, peak, cycles, measured, steps, cases, errors).linear()
    every, single = {}, {}
    for (name, kind, term, where), value in zip(labels, hd2):
        if kind == "every":
            every[name, term] = value
        elif kind == "one":
            single[name, term, where] = value
    base = {name: value for (name, kind, _, _), value in zip(labels, hd2) if kind == "nominal"}

    print(f"HD2 from a {100 * STEP_ERROR:g}% error in the upper half of every section, "
          f"Q = {q:g}, {peak:g} nA peak (% of the fundamental)")
    rows = []
    for name in names:
        spread = [single[name, t, (h, s)] - base[name]
                  for t in range(len(TERMS)) for h in range(2) for s in range(SECTIONS)]
        rows.append([name] + [f"{100 * (every[name, t] - base[name]):.2f}" for t in range(len(TERMS))]
                    + [f"{100 * np.sqrt(np.sum(np.square(spread))):.2f}"])
    table(["K by section", *TERMS, "root sum, each term, section and half alone"], rows)

    print("HD2 from the same error in the upper half of one section (% of the fundamental)")
    rows = []
    for name in names:
        for t, term in enumerate(TERMS):
            rows.append([name, term] + [f"{100 * (single[name, t, (0, s)] - base[name]):.2f}" for s in range(SECTIONS)])
    table(["K by section", "term", "section 1", "section 2", "section 3", "section 4"], rows)

    for line in failed:
        print(f"Error: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
