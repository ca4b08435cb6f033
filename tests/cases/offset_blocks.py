"""Behavioural blocks with a known offset, for testing the offset bench's own flow

These are test inputs: ideal sources and XSPICE gates with the lane blocks' ports, never part of
the product. The FIR has one input offset with cal high and another with cal low, the samplers
have none of their own, and each trim unit moves the preamp's balance by a fixed voltage.
write(path) writes the blocks as one netlist.
"""
import re
from pathlib import Path

import behavioural_blocks

FIR_GAIN = 1.0
AMP_GAIN = 2.5            # the stand-in amplifier's small-signal gain
TRIM_UNIT = 3.2e-6        # stand-in sdac current a code
PREAMP_LOAD = 1e3
PREAMP_GM = 1e-3
MASTER_GAIN = 2.0


def fir(cal_offset, data_offset):
    return f"""
.subckt fir inp inn outp outn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3 vcm ib0 ibuf ib1 idly pcc pdd vss
bin din vss v = v(cal) > 0.6 ? {cal_offset} : v(inp,inn) + {data_offset}
bp outp vss v = v(pcc) - 0.35 + 0.5*{FIR_GAIN}*v(din)
bn outn vss v = v(pcc) - 0.35 - 0.5*{FIR_GAIN}*v(din)
rinp inp vss 1g
rinn inn vss 1g
rsupply pcc vss 420
rib0 ib0 vss 2k
ribuf ibuf vss 5k
rib1 ib1 vss 5k
ridly idly vss 5k
.ends fir
"""


def sampler(latch_offset=0.0):
    """Preamp into itp and itn, a master that always tracks, and a track-and-hold on its sign

    The hold tracks while clkp is high and keeps its value while it is low. latch_offset shifts
    only the clocked decision, as a latch pair's own mismatch would. Everything is analog, so
    that a DC sweep never waits on an event-driven part.
    """
    return f"""
.subckt sampler inp inn clkp clkn qp qn itp itn ib pcc vss
rlp pcc itp {PREAMP_LOAD}
rln pcc itn {PREAMP_LOAD}
gin itn vss inp inn {PREAMP_GM}
bmp mp vss v = v(pcc) - 0.3 + 0.5*{MASTER_GAIN}*v(itp,itn)
bmn mn vss v = v(pcc) - 0.3 - 0.5*{MASTER_GAIN}*v(itp,itn)
bdata data vss v = tanh((v(mp,mn) - {MASTER_GAIN * latch_offset})/0.002)
bclock clock vss v = 0.5 + 0.5*tanh(v(clkp,clkn)/0.02)
bhold vss hold i = 1e-2*v(clock)*(v(data) - v(hold))
chold hold vss 100f
rhold hold vss 1g
bp qp vss v = v(pcc) - 0.2 + 0.15*v(hold)
bn qn vss v = v(pcc) - 0.2 - 0.15*v(hold)
rib ib vss 5k
.ends sampler
"""


def sdac(swapped=False):
    """Sign and magnitude sink: a set sign bit pulls its current out of outp, which raises the trip"""
    positive, negative = ("outn", "outp") if swapped else ("outp", "outn")
    code = "(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4)+32*v(b5))/v(pdd)"
    return f"""
.subckt sdac s b0 b1 b2 b3 b4 b5 en outp outn iref pcc pdd vss params: units=16
bp {positive} vss i = v(s) > 0.6 ? {TRIM_UNIT}*{code} : 0
bn {negative} vss i = v(s) < 0.6 ? {TRIM_UNIT}*{code} : 0
rref pdd iref 10k
.ends sdac
"""


def trim_step():
    """Balance shift at the sampler input for one trim code"""
    return TRIM_UNIT * PREAMP_LOAD / (PREAMP_LOAD * PREAMP_GM)


def write(path, cal_offset, data_offset, latch_offset=0.0, swapped=False):
    text = behavioural_blocks.ANALOG
    for name in ("fir", "sampler", "sdac"):
        text = re.sub(rf"(?ms)^\.subckt {name} .*?^\.ends {name}\n", "", text)
    text += fir(cal_offset, data_offset) + sampler(latch_offset) + sdac(swapped)
    Path(path).write_text("* offset bench stand-ins\n" + text + behavioural_blocks.deser())
    return Path(path)
