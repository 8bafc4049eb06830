import copy
from dataclasses import dataclass

OUTPUTS = ("busy", "row", "wlen", "eq", "csel", "we", "wa", "sae", "sleep_n", "data")


@dataclass(frozen=True)
class Access:
    """Windows of one access as (first edge, edge that ends it), counted from the capture edge.

    cycles is the edge that takes the next request. A write takes it on the edge that closes
    its column, so its write enable and column select stay up for one idle cycle. release is
    the window in which the selected column's clamp (EQ) is off, within the select window.
    """

    cycles: int
    wlen: tuple
    column: tuple
    release: tuple = None
    sae: tuple = (0, 0)
    we: tuple = (0, 0)
    wa: tuple = (0, 0)

    @property
    def unclamped(self):
        return self.release or self.column


# the datasheet's phase table at the default phase lengths
READ = Access(cycles=4, wlen=(1, 3), column=(1, 3), sae=(2, 3))
WRITE = Access(cycles=5, wlen=(1, 4), column=(1, 5), release=(2, 5), we=(2, 5), wa=(1, 3))
WAKE_CYCLES = 2

# RST_N passes two flip-flops, and the edge after them only moves the idle state, so
# BUSY falls at the third edge that sees RST_N high and the fourth can accept.
RELEASE_EDGES = 3


def within(window, edge):
    first, end = window
    return first <= edge < end


class SequencerModel:
    """Phase table of the sequencer, stepped one rising edge at a time."""

    def __init__(self, read=READ, write=WRITE, wake_cycles=WAKE_CYCLES):
        self.read = read
        self.write = write
        self.wake_cycles = wake_cycles
        self.reset()

    def reset(self):
        self.state = "reset"
        self.edges = 0
        self.access = None
        self.closing = False
        self.row = 0
        self.select = 0
        self.data = 0

    def copy(self):
        return copy.copy(self)

    def edge(self, rst_n=1, cen=0, wen=0, sleep=0, a=0, d=0):
        """Advance by one rising edge of CLK with the inputs that it samples."""
        if not rst_n:
            self.reset()
            return

        self.edges += 1
        self.closing = False
        if self.state == "reset":
            if self.edges == RELEASE_EDGES:
                self.state = "idle"
        elif self.state == "idle":
            if cen:
                self.state = "access"
                self.access = self.write if wen else self.read
                self.edges = 0
                self.row = a >> 2
                self.select = a & 3
                self.data = d
            elif sleep:
                self.state = "asleep"
        elif self.state == "access":
            if self.edges == self.access.cycles - 1:
                self.state = "idle"
                self.closing = True
        elif self.state == "asleep":
            if not sleep:
                self.state = "waking"
                self.edges = 0
        elif self.state == "waking":
            if self.edges == self.wake_cycles:
                self.state = "idle"

    @property
    def accepting(self):
        return self.state == "idle"

    def outputs(self):
        values = dict(busy=int(self.state != "idle"), row=self.row, wlen=0, eq=0b1111, csel=0,
                      we=0, wa=0, sae=0, sleep_n=1, data=self.data)
        if self.state == "access" or self.closing:
            access, edge = self.access, self.edges
            values["wlen"] = int(within(access.wlen, edge))
            values["sae"] = int(within(access.sae, edge))
            values["we"] = int(within(access.we, edge))
            values["wa"] = int(within(access.wa, edge))
            if within(access.column, edge):
                values["csel"] = 1 << self.select
            if within(access.unclamped, edge):
                values["eq"] = 0b1111 & ~(1 << self.select)
        elif self.state == "asleep":
            values["eq"] = 0
            values["sleep_n"] = 0
        return values
