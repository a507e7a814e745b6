#!/usr/bin/env python3
# DCO mode cell testbench figures

import sys

from dco_run import Run, main
from gates import FigureError

SETTLED = 0.1

# Code and latched enable that each check of the deck must find; None takes any thermometer code
EXPECTED = {
    0: (1, True),     # EN rose while PC was low, with M at 1
    1: (4, True),     # M changed to 4 before the closing
    2: (4, True),     # M changed back to 1 after the closing
    3: (1, True),     # M at 1 while open
    4: (2, False),    # EN fell before the closing, then M changed to 2 with EN_L low
    5: (2, True),     # EN rose again while PC was low
    6: (2, True),     # EN fell after the closing
    7: (None, True),  # M changed from 2 to 5 at the closing
}


def report(text):
    print(f"dcomode: {text}", flush=True)


class ModeRun(Run):
    def level(self, name):
        value = self.get(name)
        if value > (1 - SETTLED) * self.supply:
            return True
        if value < SETTLED * self.supply:
            return False
        raise FigureError(f"{name} is {value:.3g} V, within 10 % of neither rail")


def decoded(bits):
    """Mode of a thermometer code D0 to D3, or None for a code that is not one."""
    count = sum(bits)
    # D_k is high for k >= 4 - M, so the high bits are the last ones
    return count if bits == [False] * (4 - count) + [True] * count else None


def captures(run):
    found, misses = {}, 0
    for check, (code, enabled) in EXPECTED.items():
        bits = [run.level(f"check{check}_d{k}") for k in range(4)]
        enable = run.level(f"check{check}_en_l")
        mode = decoded(bits)
        text = "".join("1" if bit else "0" for bit in reversed(bits))
        ok = mode is not None and (code is None or mode == code) and enable == enabled
        if not ok:
            misses += 1
            report(f"check {check}: D3..D0 {text}, EN_L {int(enable)}, expected mode {code} and EN_L {int(enabled)}: MISSED")
        found[f"check{check}_mode"] = -1 if mode is None else mode
        found[f"check{check}_en_l"] = int(enable)
    found["capture_misses"] = misses
    return found


def figures(run):
    found = captures(run)
    found["close_delay_ps"] = run.span("close1_t_g", "close1_t_out1", "OUT1 falling to the latch closing") * 1e12
    found["change_before_ps"] = run.span("close1_t_g", "close1_t_m2", "M2 rising before the closing") * 1e12
    found["change_after_ps"] = run.span("close2_t_m2", "close2_t_g", "M2 falling after the closing") * 1e12
    found["mode_to_d_ps"] = run.span("open_t_d2", "open_t_m1", "M1 to D2 while open") * 1e12
    found["ck_rise_delay_ps"] = run.span("ck_t_ck_rise", "ck_t_pc_rise", "PC rising to CK") * 1e12
    found["ck_fall_delay_ps"] = run.span("ck_t_ck_fall", "ck_t_pc_fall", "PC falling to CK") * 1e12
    found["ck_rise_ps"] = run.span("ck_rise_high", "ck_rise_low", "CK rising") * 1e12
    found["ck_fall_ps"] = run.span("ck_fall_low", "ck_fall_high", "CK falling") * 1e12
    report(f"latches close {found['close_delay_ps']:.1f} ps after OUT1 falls; M changed "
           f"{found['change_before_ps']:.1f} ps before and {found['change_after_ps']:.1f} ps after the closing; "
           f"{found['capture_misses']} captures missed")
    return found


if __name__ == "__main__":
    sys.exit(main("dcomode", "Print the figures of the DCO mode cell testbench", figures, report, ModeRun))
