# ============================================================================
# search.py  Clock-accurate reference model of rate_search
# ============================================================================

import argparse
import sys
from pathlib import Path

CODE_BITS = 6
CODE_MAX = (1 << CODE_BITS) - 1
LOCKOUT_CLOCKS = 64
WAIT_CLOCKS = 10
SAMPLE_CLOCKS = 64
STEP_CLOCKS = WAIT_CLOCKS + SAMPLE_CLOCKS
MAJORITY = SAMPLE_CLOCKS // 2
REFINEMENT_STEPS = 32

IDLE, SEARCH, RESUME, TRACK = "idle", "search", "resume", "track"


class RateSearch:
    """Search logic, one call of clock() per rising edge of clk.

    Every input is sampled on the edge, and the outputs returned are the
    register values just after it.

    Reset (rst_n low on an edge, or reset()) loads code with preset, clears
    busy and done and loads the lockout with 64.  The lockout counts down by
    one on every edge; an edge that sees it nonzero ignores start and resume,
    so the 65th edge after reset is the first that can begin an operation.

    In idle, an edge with start high begins the full search, else one with
    resume high begins a resume, else one with track and done high begins a
    tracking step.  start and resume are levels, so a start still high after
    done begins another search.  The beginning edge raises busy, clears done
    and puts the first code on code.

    rate_hi passes one register, loaded on every edge and cleared by
    reset, before it is counted.  A step runs on the code put out on its
    beginning edge E.  The register takes the 64 samples on edges E+10 to
    E+73, edges E+11 to E+74 count them, and edge E+74 decides (high when
    more than 32 of the 64 samples were high) and puts the next step's code
    out, so E+74 is also the beginning edge of the next step.
    The edge that decides the last step puts the final code out, clears busy
    and raises done.  A full search is 38 steps and holds busy for 2812
    edges; a resume or a tracking step holds it for 74.

    The full search tries code 32 first and keeps each bit when its step
    decides high.  After bit 0, code holds the kept bits and the refinement
    steps follow, each moving code up by one on high and down by one
    otherwise, clamped to 0 and 63.  The final code is the rounded mean of
    the moved codes, (sum + n/2) // n, which is (sum + 16) >> 5 for the
    logic's 32 steps.  The 32nd moved code enters the sum but is never put
    out.  With no refinement steps the kept bits are final.

    A resume puts preset on code, runs one refinement step and ends on the
    moved code.  A tracking step does the same from the present code.  A
    tracking step cannot begin on the edge that ends the one before, because
    done is still low there, so tracking steps begin 75 edges apart.
    """

    def __init__(self, preset=0, refinement_steps=REFINEMENT_STEPS):
        if not 0 <= preset <= CODE_MAX:
            raise ValueError(f"preset {preset} outside 0 to {CODE_MAX}")
        if refinement_steps < 0:
            raise ValueError("refinement steps must not be negative")
        self.preset = preset
        self.refinement_steps = refinement_steps
        self.reset()

    def reset(self):
        self.code = self.preset
        self.busy = 0
        self.done = 0
        self.lockout = LOCKOUT_CLOCKS
        self.mode = IDLE
        self.phase = 0
        self.count = 0
        self.bit = -1
        self.kept = 0
        self.refined = 0
        self.total = 0
        self.decisions = []
        self.rate_hi_q = 0

    @property
    def outputs(self):
        return self.code, self.busy, self.done

    # ------------------------------------------------------------------------
    # One rising edge
    # ------------------------------------------------------------------------

    def clock(self, rate_hi=0, start=0, resume=0, track=0, rst_n=1):
        if not rst_n:
            self.reset()
            return self.outputs

        sample = self.rate_hi_q
        self.rate_hi_q = 1 if rate_hi else 0

        locked = self.lockout > 0
        if locked:
            self.lockout -= 1

        if self.mode == IDLE:
            if start and not locked:
                self._begin(SEARCH, 1 << (CODE_BITS - 1))
                self.bit = CODE_BITS - 1
                self.kept = 0
                self.refined = 0
                self.total = 0
            elif resume and not locked:
                self._begin(RESUME, self.preset)
            elif track and self.done:
                self._begin(TRACK, self.code)
            return self.outputs

        self.phase += 1
        if self.phase > WAIT_CLOCKS:
            self.count += sample
        if self.phase == STEP_CLOCKS:
            high = self.count > MAJORITY
            self.decisions.append(high)
            self.phase = 0
            self.count = 0
            self._decide(high)
        return self.outputs

    def _begin(self, mode, code):
        self.mode = mode
        self.code = code
        self.busy = 1
        self.done = 0
        self.phase = 0
        self.count = 0

    def _decide(self, high):
        if self.mode == SEARCH and self.bit >= 0:
            if high:
                self.kept |= 1 << self.bit
            self.bit -= 1
            if self.bit >= 0:
                self.code = self.kept | (1 << self.bit)
            elif self.refinement_steps == 0:
                self._finish(self.kept)
            else:
                self.code = self.kept
            return

        moved = min(CODE_MAX, self.code + 1) if high else max(0, self.code - 1)
        if self.mode != SEARCH:
            self._finish(moved)
            return

        self.refined += 1
        self.total += moved
        if self.refined == self.refinement_steps:
            steps = self.refinement_steps
            self._finish((self.total + steps // 2) // steps)
        else:
            self.code = moved

    def _finish(self, code):
        self.code = code
        self.busy = 0
        self.done = 1
        self.mode = IDLE


def search_clocks(refinement_steps=REFINEMENT_STEPS):
    """Edges for which a full search holds busy."""
    return (CODE_BITS + refinement_steps) * STEP_CLOCKS


# ----------------------------------------------------------------------------
# Golden vectors
# ----------------------------------------------------------------------------

VECTOR_COLUMNS = ("edge", "rst_n", "start", "resume", "track", "preset",
                  "rate_hi", "code", "busy", "done")


def ideal_scenario(target, preset, track_steps=3):
    """Edge-by-edge inputs and outputs against an ideal comparator.

    rate_hi is high while the code on the DAC is below target.  The run
    holds reset for two edges, holds start high through the lockout until
    busy rises, waits for done, resumes from preset, then tracks for
    track_steps steps.
    """
    if not 0 <= target <= CODE_MAX + 1:
        raise ValueError(f"target {target} outside 0 to {CODE_MAX + 1}")
    model = RateSearch(preset)
    rows = []

    def edge(rst_n=1, start=0, resume=0, track=0):
        rate_hi = int(model.code < target)
        code, busy, done = model.clock(rate_hi, start, resume, track, rst_n)
        rows.append((len(rows) + 1, rst_n, start, resume, track, model.preset,
                     rate_hi, code, busy, done))

    for _ in range(2):
        edge(rst_n=0)
    while not model.busy:
        edge(start=1)
    while not model.done:
        edge()
    edge(resume=1)
    while not model.done:
        edge()
    for _ in range(track_steps):
        edge(track=1)
        while not model.done:
            edge(track=1)
    edge()
    return rows


def write_vectors(path, rows):
    """One header line of column names, then one line of integers per edge."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(VECTOR_COLUMNS)]
    lines += [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m godrate.search",
        description="Write golden vectors of the search logic.")
    parser.add_argument("--target", type=int, default=23,
                        help="ideal comparator: rate_hi while code < target")
    parser.add_argument("--preset", type=int, default=40)
    parser.add_argument("--track-steps", type=int, default=3)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    rows = ideal_scenario(args.target, args.preset, args.track_steps)
    write_vectors(args.out, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
