MASK = 0xFFFF
RESET_RATIO = 8


class Mash11:
    def __init__(self):
        self.reset()

    def reset(self):
        self.clear(RESET_RATIO)

    def clear(self, n):
        self.acc1 = self.acc2 = 0
        self.carry1_d = self.carry2_d = 0
        self.ratio = n

    def step(self, n, f, restart=False):
        if not (0 <= n <= 15 and 0 <= f <= MASK):
            raise ValueError(f"setting out of range: n={n} f={f}")
        if restart:
            self.clear(n)
            return self.ratio

        # second stage takes the registered first-stage residue
        sum1 = self.acc1 + f
        sum2 = self.acc2 + self.acc1
        carry1, carry2 = sum1 >> 16, sum2 >> 16
        y = self.carry1_d + carry2 - self.carry2_d

        self.ratio = (n + y) & 0xF
        self.acc1, self.acc2 = sum1 & MASK, sum2 & MASK
        self.carry1_d, self.carry2_d = carry1, carry2
        return self.ratio


def _at(value, cycle):
    return value[cycle] if isinstance(value, (list, tuple)) else value


# n and f are ints or one value a cycle; restart is asserted at the listed edges
def ratios(n, f, cycles, restarts=()):
    mash = Mash11()
    restarts = set(restarts)
    return [mash.step(_at(n, k), _at(f, k), k in restarts) for k in range(cycles)]


# ratio record from the co-simulation: "time_s ratio" per div rising edge
def read_record(path):
    times, values = [], []
    with open(path) as record:
        for number, line in enumerate(record, 1):
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'time ratio'")
            time, ratio = float(fields[0]), int(fields[1])
            if not 4 <= ratio <= 15 or (times and time <= times[-1]):
                raise ValueError(f"{path}:{number}: bad line {line.strip()!r}")
            times.append(time)
            values.append(ratio)
    if not times:
        raise ValueError(f"{path}: empty record")
    return times, values
