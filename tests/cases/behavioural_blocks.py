"""Behavioural stand-ins of the lane's blocks, for testing the lane bench's own flow

These are test inputs: ideal sources and XSPICE gates with the blocks' ports, never part of
the product. write(path) writes them as one netlist.
"""
from pathlib import Path

ANALOG = """
* Supply ports are named pcc and pdd here, because ngspice substitutes the parameters vcc and
* vdd inside behavioural expressions.
.subckt rx_pad pad core pcc vss
cpad pad vss 200f
rcore pad core 1
.ends rx_pad

.subckt rx_term inp inn vcm vss
rp inp vcm 50
rn inn vcm 50
cvcm vcm vss 2p
.ends rx_term

.subckt bias en vcm ibuf ib1 idly iamp is0 is1 is2 is3 is4 ic0 ic1 ic2 ic3 ic4 ick irg it0 it1 it2 it3 it4 ith pcc pdd vss
bvcm vcms vss v=v(pcc)-0.8
rvcm vcms vcm 5
bibuf pdd ibuf i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bib1 pdd ib1 i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bidly pdd idly i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
biamp pdd iamp i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bis0 pdd is0 i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bis1 pdd is1 i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bis2 pdd is2 i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bis3 pdd is3 i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bis4 pdd is4 i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bic0 pdd ic0 i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bic1 pdd ic1 i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bic2 pdd ic2 i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bic3 pdd ic3 i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bic4 pdd ic4 i=100u*(0.5+0.5*tanh((v(en)-0.6)/0.05))
bick pdd ick i=100u
iirg irg vss 20u
iit0 it0 vss 20u
iit1 it1 vss 20u
iit2 it2 vss 20u
iit3 it3 vss 20u
iit4 it4 vss 20u
iith ith vss 120u
.ends bias

.subckt idac b0 b1 b2 b3 b4 b5 en iout iref pdd vss
biout pdd iout i=5u*(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4)+32*v(b5))/v(pdd)*(0.5+0.5*tanh((v(en)-0.6)/0.05))
rref pdd iref 10k
.ends idac

.subckt sdac s b0 b1 b2 b3 b4 b5 en outp outn iref pcc pdd vss params: units=16
bp outp vss i = v(s) > 0.6 ? 3.2u*(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4)+32*v(b5))/v(pdd) : 0
bn outn vss i = v(s) < 0.6 ? 3.2u*(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4)+32*v(b5))/v(pdd) : 0
rref pdd iref 10k
.ends sdac

.subckt fir inp inn outp outn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3 vcm ib0 ibuf ib1 idly pcc pdd vss
bin din vss v=v(inp,inn)
tdel din vss dly vss z0=50 td=100p rel=10
rdel dly vss 50
bcode code vss v=(v(b1_0)+2*v(b1_1)+4*v(b1_2)+8*v(b1_3)+16*v(b1_4)+32*v(b1_5))/v(pdd)/63
bsum sum vss v=1.5*(v(din)-v(code)*v(dly))
rpole sum pole 100
cpole pole vss 0.15p
bp outp vss v=v(pcc)-0.35+0.5*v(pole)
bn outn vss v=v(pcc)-0.35-0.5*v(pole)
rsupply pcc vss 420
rib0 ib0 vss 2k
ribuf ibuf vss 5k
rib1 ib1 vss 5k
ridly idly vss 5k
.ends fir

.subckt cml_amp inp inn outp outn ib pcc vss
bgain g vss v=0.3*tanh(2.5*v(inp,inn)/0.3)
rpole g pole 100
cpole pole vss 0.1p
bp outp vss v=v(pcc)-0.35+0.5*v(pole)
bn outn vss v=v(pcc)-0.35-0.5*v(pole)
rsupply pcc vss 420
rib ib vss 5k
.ends cml_amp

.subckt sampler inp inn clkp clkn qp qn itp itn ib pcc vss
bdata data vss v=0.5+0.5*tanh(v(inp,inn)/0.005)
bclock clock vss v=0.5+0.5*tanh(v(clkp,clkn)/0.02)
adata [data clock] [ddata dclock] sampler_in
aflop ddata dclock null null dq dqb sampler_flop
aout [dq] [qd] sampler_out
bp qp vss v=v(pcc)-0.35+0.3*v(qd)
bn qn vss v=v(pcc)-0.05-0.3*v(qd)
rsupply pcc vss 1k
rib ib vss 5k
.model sampler_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model sampler_flop d_dff(clk_delay=20p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model sampler_out dac_bridge(out_low=0 out_high=1 t_rise=15p t_fall=15p)
.ends sampler

.subckt sampler_input inp inn itp itn ib pcc vss
cin inp inn 5f
rlp pcc itp 1k
rln pcc itn 1k
gin itn vss inp inn 1m
rib ib vss 5k
.ends sampler_input

.subckt cml2cmos inp inn out ib pcc pdd vss
bout out vss v=v(pdd)*(0.5+0.5*tanh(v(inp,inn)/0.03))
rib ib vss 5k
.ends cml2cmos
"""


# The stand-in's front registers take their data and clock at its ports.
REGISTER_PINS = {"d0": ("d0", "clk", "rise"), "d1": ("d1", "clk", "rise"), "d2": ("d2", "clk", "fall"),
                 "d3": ("d3", "clk", "fall"), "e0": ("e0", "clk", "rise")}


def deser():
    """1:10 per stream: front registers on both clock edges, ten-stage shift, word register

    As in the real block, d0, d1 and e0 are captured on the rising clock edge and d2 and d3 on
    the falling one, and the shift registers take all five on the next rising edge.
    """
    streams = ["d0", "d1", "d2", "d3", "e0"]
    lines = [".subckt deser d0 d1 d2 d3 e0 clk en "
             + " ".join(f"q{index}" for index in range(40)) + " "
             + " ".join(f"qe{index}" for index in range(10)) + " wclk pdd vss"]
    analog = streams + ["clk"]
    # gate loads as the converters see them, 4 fF an input
    lines += [f"cin_{name} {name} vss 4f" for name in analog + ["en"]]
    lines.append("ain [" + " ".join(analog) + "] [" + " ".join(f"g_{name}" for name in analog) + "] deser_in")
    lines.append("aclkb g_clk g_clkb deser_not")
    for stream in streams:
        edge = "g_clkb" if stream in ("d2", "d3") else "g_clk"
        lines.append(f"a{stream}_f g_{stream} {edge} null null {stream}_f {stream}_fb deser_flop")
        previous = f"{stream}_f"
        for stage in range(10):
            lines.append(f"a{stream}_{stage} {previous} g_clk null null {stream}_{stage} {stream}_{stage}b deser_flop")
            previous = f"{stream}_{stage}"
    # one-hot ring of ten, started at stage 0
    for stage in range(10):
        ic = 1 if stage == 0 else 0
        lines.append(f"aring{stage} ring{(stage - 1) % 10} g_clk null null ring{stage} ring{stage}b ring_flop{ic}")
    lines.append("awclk ring0 g_clk null null wck wckb deser_flop")
    outputs = []
    for stream_index, stream in enumerate(streams):
        for cycle in range(10):
            name = f"qe{cycle}" if stream == "e0" else f"q{4 * cycle + stream_index}"
            lines.append(f"aw_{name} {stream}_{9 - cycle} ring5 null null w_{name} w_{name}b deser_flop")
            outputs.append(name)
    outputs.append("wclk")
    lines.append("aout [" + " ".join(f"w_{name}" if name != "wclk" else "wck" for name in outputs) + "] ["
                 + " ".join(outputs) + "] deser_out")
    lines += [".model deser_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)",
              ".model deser_not d_inverter(rise_delay=1p fall_delay=1p)",
              ".model deser_flop d_dff(clk_delay=5p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)",
              ".model ring_flop0 d_dff(clk_delay=5p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)",
              ".model ring_flop1 d_dff(clk_delay=5p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)",
              ".model deser_out dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)",
              ".ends deser"]
    return "\n".join(lines) + "\n"


def write(path):
    Path(path).write_text("* behavioural lane blocks for the bench's own tests\n" + ANALOG + deser())
    return Path(path)


CHANNEL = """* first-order stand-in channel
.subckt channel inp inn outp outn vss
rp inp mp 10
cp mp vss 2p
tp mp vss outp vss z0=50 td=1n rel=10
rn inn mn 10
cn mn vss 2p
tn mn vss outn vss z0=50 td=1n rel=10
.ends channel
"""

DELAY_DECK = """* stand-in delay table
rdummy dummy 0 1k
vdummy dummy 0 1
.control
op
echo "delay_ps_d0 = 70"
echo "delay_ps_d1 = 74"
echo "delay_ps_d2 = 78"
echo "delay_ps_d3 = 82"
echo "delay_ps_d4 = 86"
echo "delay_ps_d5 = 90"
echo "delay_ps_d6 = 94"
echo "delay_ps_d7 = 98"
echo "delay_ps_d8 = 103"
echo "delay_ps_d9 = 107"
echo "delay_ps_d10 = 111"
echo "delay_ps_d11 = 115"
echo "delay_ps_d12 = 119"
echo "delay_ps_d13 = 123"
echo "delay_ps_d14 = 127"
echo "delay_ps_d15 = 131"
.endc
.end
"""


def write_all(folder):
    """Blocks, channel and delay deck of the behavioural lane in a folder"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = write(folder / "blocks.sp")
    (folder / "channel.sp").write_text(CHANNEL)
    (folder / "fir_delay.sp").write_text(DELAY_DECK)
    return blocks, folder / "channel.sp", folder / "fir_delay.sp"
