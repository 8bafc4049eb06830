from collections import Counter

from phase_model import OUTPUTS, SequencerModel

WINDOWS = ("wlen", "we", "wa", "sae")


def show(values):
    return " ".join(f"{name}={'x' if values[name] is None else format(values[name], 'x')}" for name in OUTPUTS)


class Scoreboard:
    """Compares observed outputs with the model and with the port rules, and counts mismatching checks.

    Each output that differs at a check counts once, and so does each broken rule. An unknown
    output (None) never matches. Where the model cannot know the outcome of an edge, it is
    forked, and the forks that the observations contradict are dropped.
    """

    def __init__(self, model=None, shown=25, report=print):
        self.models = [model or SequencerModel()]
        self.shown = shown
        self.report = report
        self.checks = 0
        self.failures = 0
        self.mismatches = Counter()
        self.previous = None
        self.busy_before = None
        self.sampled = None
        self.reset_since = False
        self.where = ""

    @property
    def model(self):
        return self.models[0]

    def reset(self):
        for model in self.models:
            model.reset()
        self.reset_since = True

    def edge(self, sampled, release=False):
        """Step every model at a rising edge; with release, RST_N rises with that edge."""
        if release:
            forks = []
            for model in self.models:
                fork = model.copy()
                model.edge(**sampled)
                fork.edge(**dict(sampled, rst_n=1))
                forks.append(fork)
            self.models += forks
        else:
            for model in self.models:
                model.edge(**sampled)
        self.sampled = dict(sampled)

    def fail(self, message):
        self.failures += 1
        if self.failures <= self.shown:
            self.report(f"mismatch {self.failures} {self.where}: {message}")

    def check(self, got, rules=True):
        self.checks += 1

        matching = [model for model in self.models if model.outputs() == got]
        if matching:
            self.models = matching
        else:
            want = self.model.outputs()
            for name in OUTPUTS:
                if got[name] != want[name]:
                    self.mismatches[name] += 1
                    self.fail(f"{name} got {got[name]} want {want[name]}\n  got  {show(got)}\n  want {show(want)}")

        self.check_invariants(got)
        if rules:
            self.check_edge_rules(got)
            self.busy_before = got["busy"]
            self.reset_since = False
        self.previous = got

    def check_invariants(self, got):
        if None in got.values():
            return
        window_open = any(got[name] for name in WINDOWS) or got["csel"] or got["eq"] != 0b1111
        # a write takes the next request on the edge that closes its column, so WE and the
        # column stay open, and nothing else, in the one idle cycle after BUSY falls
        closing = (got["we"] and got["csel"] and not (got["wlen"] or got["wa"] or got["sae"])
                   and self.busy_before == 1)
        if got["sleep_n"]:
            if window_open and not got["busy"] and not closing:
                self.fail("a window is open with BUSY low")
            if got["eq"] | got["csel"] != 0b1111:
                self.fail("a column is released that is not selected")
            if got["wlen"] and not got["csel"]:
                self.fail("WLEN high with no column selected")
        elif got["eq"] or got["csel"] or not got["busy"] or any(got[name] for name in WINDOWS):
            self.fail("an output is active in sleep")

    def check_edge_rules(self, got):
        # BUSY low before an edge means that the edge takes a request, and BUSY high that it ignores it
        sampled = self.sampled
        if self.busy_before is None or sampled is None or self.reset_since or not sampled["rst_n"]:
            return
        if None in got.values() or None in self.previous.values():
            return
        if self.busy_before == 0 and sampled["cen"]:
            if (got["busy"], got["row"], got["data"]) != (1, sampled["a"] >> 2, sampled["d"]):
                self.fail("a request at an edge with BUSY low was not taken")
        elif self.busy_before == 1:
            if (got["row"], got["data"]) != (self.previous["row"], self.previous["data"]):
                self.fail("ROW or DATA changed at an edge with BUSY high")
