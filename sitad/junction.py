"""Source and drain junction geometry of a device."""

from numbers import Integral

# The kit's BSIM-CMG cards set bulkmod = 1 and leave ASEJ, ADEJ, PSEJ and PDEJ at zero, so a
# device needs its geometry stated to have any junction capacitance. CJS and CJSWS stay at the
# BSIM-CMG defaults (5e-4 F/m2 and 5e-10 F/m), so the sidewall term dominates. The values are
# totals for the device, since BSIM-CMG does not multiply them by NFIN.

# ASAP7 PDK Design Rule Manual, Section 3.3 FIN design rules and Section 3.4 GATE design rules
FIN_PITCH = 27e-9  # FIN.S.1
FIN_WIDTH = 7e-9  # FIN.W.1
GATE_PITCH = 54e-9  # GATE.S.1
GATE_WIDTH = 20e-9  # GATE.W.1
GATE_SPACING = 34e-9  # GATE.S.2


def junction(nfin, shared):
    """Area in m2 and perimeter in m of one source or drain diffusion of a device.

    A diffusion of its own runs the gate spacing to the next gate, and its perimeter leaves out
    the gate edge, which BSIM-CMG takes through TFIN and NFIN. A diffusion shared by stacked
    devices gives each device half of the spacing and only its two short sides.
    """
    if isinstance(nfin, bool) or not isinstance(nfin, Integral) or nfin < 1:
        raise ValueError(f"nfin must be a positive whole number, not {nfin!r}")
    width = nfin * FIN_PITCH
    if shared:
        length = GATE_SPACING / 2
        return width * length, 2 * length
    return width * GATE_SPACING, width + 2 * GATE_SPACING
