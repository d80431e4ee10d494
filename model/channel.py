import numpy as np

from model.opamp import closed_loop
from model.spice import ModelError

Q_AC = 1000   # the ac bench's resonator


class Channel:
    """Zt(s) = Rf / (1 + s Rf Cf) T0(s) G12 T12(s) G3 T3(s), each T = L / (1 + L) with L = A(s) beta(s)."""

    def __init__(self, blocks, bench, q=Q_AC):
        self.blocks = blocks
        self.bench = bench
        self.q = q
        r = blocks.resistors
        self.input_gain = (r["r1a"] + r["rg"] + r["r1b"]) / r["rg"]
        self.diff_gain = (r["r3a"] / r["r2a"] + r["r3b"] / r["r2b"]) / 2
        self.beta_diff = r["r2a"] / (r["r2a"] + r["r3a"])

    # IMPEDANCES

    def y_feedback(self, freq):
        return 1 / self.blocks.rf + 2j * np.pi * freq * self.blocks.cf

    def y_source(self, freq, q=None):
        """Everything at IIN but the feedback: the resonator, Cft, Cp, wiring, tia_fb's own and A0's input."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        inductance, capacitance = self.bench.motional(q or self.q)
        motional = 1 / (self.bench.rm + s * inductance + 1 / (s * capacitance))
        shunt = self.bench.cft + self.bench.cp + self.bench.c_wire_in + self.blocks.c_fb_in + self.blocks.cin
        return motional + s * shunt

    # LOADS
    # Each op-amp drives its feedback network and the next stage. The input stage is taken in
    # differential mode, where N follows P, so R2a returns to a node that moves against O1.

    def load_tia(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        network = 1 / self.y_feedback(freq) + 1 / self.y_source(freq)
        shunt = self.blocks.cin + self.bench.c_wire_tia + self.blocks.c_fb_out
        return 1 / (1 / network + s * shunt)

    def load_input(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        r = self.blocks.resistors
        follow = r["r3b"] / (r["r2b"] + r["r3b"])
        conductance = 1 / (r["r1a"] + r["rg"] / 2) + (1 + follow) / r["r2a"]
        return 1 / (conductance + s * self.bench.c_wire_o)

    def load_diff(self, freq):
        """R3a and R2a in series to O1, which A1 holds, beside the 10 pF."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        r = self.blocks.resistors
        return 1 / (1 / (r["r3a"] + r["r2a"]) + s * (self.bench.c_out + self.bench.c_wire_out))

    # LOOPS

    def beta_tia(self, freq, q=None):
        y_source = self.y_source(freq, q)
        y_feedback = self.y_feedback(freq)
        return y_feedback / (y_source + y_feedback)

    def loop_tia(self, freq, q=None):
        return self.blocks.amp.loaded(freq, self.load_tia(freq)) * self.beta_tia(freq, q)

    def loop_input(self, freq):
        return self.blocks.amp.loaded(freq, self.load_input(freq)) / self.input_gain

    def loop_diff(self, freq):
        return self.blocks.amp.loaded(freq, self.load_diff(freq)) * self.beta_diff

    def t_tia(self, freq, q=None):
        return closed_loop(self.loop_tia(freq, q))

    def t_input(self, freq):
        return closed_loop(self.loop_input(freq))

    def t_diff(self, freq):
        return closed_loop(self.loop_diff(freq))

    # TRANSFER

    def tia(self, freq, q=None):
        """V(TIA_OUT) - V(VMID) for 1 A into IIN."""
        return -self.t_tia(freq, q) / self.y_feedback(freq)

    def ina(self, freq):
        """V(OUT) - V(VMID) for 1 V of V(REF) - V(TIA_OUT)."""
        return self.input_gain * self.t_input(freq) * self.diff_gain * self.t_diff(freq)

    def zt(self, freq, q=None):
        return -self.tia(freq, q) * self.ina(freq)


def agreement_pct(model, transistors):
    """(model - transistors) / transistors in %, its in-phase part, so a channel of the wrong sign reads -200%."""
    if transistors == 0:
        raise ModelError("the transistors' transimpedance is zero")
    return ((model - transistors) / transistors).real * 100
