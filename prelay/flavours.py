# ------------------------------------------------------------------
# flavours.py  flavour to sky130_fd_pr device binding
# ------------------------------------------------------------------
from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    model: str
    least_l_um: float
    most_l_um: float
    least_w_um: float
    most_w_um: float

    def fits(self, width, length):
        return (self.least_w_um <= width <= self.most_w_um
                and self.least_l_um <= length <= self.most_l_um)


@dataclass(frozen=True)
class Diffusion:
    end_um: float
    shared_um: float


@dataclass(frozen=True)
class Rating:
    vdd: float
    family: str
    source: str


@dataclass(frozen=True)
class Flavour:
    name: str
    library: str
    nfet: Device
    pfet: Device
    nominal_vdd: float
    rating: Rating
    diffusion: Diffusion
    options: str = ""


# ---- supply ratings ---------------------------------------------------

# The highest supply a corner may give the devices of a family. For the
# 1.8 V families it is the highest supply of the kit's own hd Liberty
# corners, which the kit's cells are built from.
RATING_1V8 = Rating(1.95, "1.8 V devices (01v8)",
                    "the highest supply of the kit's sky130_fd_sc_hd Liberty corners, "
                    "ff_n40C_1v95 and ff_100C_1v95")
RATING_G5V0 = Rating(5.0, "thick-oxide devices (g5v0d10v5)",
                     "the 5.0 V gate rating that the device name g5v0d10v5 gives")


# ---- diffusion lengths ----------------------------------------------

# Gate edge to diffusion edge along the channel, of a diffusion at the end
# of a strip and of one shared by two fingers. The 1.8 V lengths are read
# off the kit's extracted hd cells (inv_1, buf_8, nand2_2), where they
# equal licon.11 for a standard-cell gate (0.05 um), licon.1 (0.17 um) and
# licon.5a (0.04 um) of the magic tech file. The thick-oxide lengths take
# licon.11 for a thick-oxide gate (0.055 um) in the same sums, an estimate
# that no extracted thick-oxide cell on this machine confirms.
HD_DIFFUSION = Diffusion(0.26, 0.27)
HV_DIFFUSION = Diffusion(0.265, 0.28)


# ---- binding table --------------------------------------------------

# Ranges are the extent of the model bins in libs.tech/combined, whose
# bins cover each range without a gap. pfet_01v8_lvt has no bin below
# L = 0.35 um, so a shorter lvt pfet would stop ngspice.
FLAVOURS = {
    "std": Flavour("std", "prelay",
                   Device("sky130_fd_pr__nfet_01v8", 0.15, 20.2, 0.42, 1010.0),
                   Device("sky130_fd_pr__pfet_01v8", 0.15, 20.2, 0.42, 1010.0),
                   1.80, RATING_1V8, HD_DIFFUSION),
    "lvt": Flavour("lvt", "prelay",
                   Device("sky130_fd_pr__nfet_01v8_lvt", 0.15, 20.2, 0.42, 1010.0),
                   Device("sky130_fd_pr__pfet_01v8_lvt", 0.35, 20.2, 0.42, 1010.0),
                   1.80, RATING_1V8, HD_DIFFUSION),
    "hvt": Flavour("hvt", "prelay",
                   Device("sky130_fd_pr__nfet_01v8", 0.15, 20.2, 0.42, 1010.0),
                   Device("sky130_fd_pr__pfet_01v8_hvt", 0.15, 20.2, 0.42, 1010.0),
                   1.80, RATING_1V8, HD_DIFFUSION),
    "hv":  Flavour("hv", "prelay_hv",
                   Device("sky130_fd_pr__nfet_g5v0d10v5", 0.50, 20.2, 0.42, 1010.0),
                   Device("sky130_fd_pr__pfet_g5v0d10v5", 0.50, 20.2, 0.42, 1010.0),
                   3.30, RATING_G5V0, HV_DIFFUSION, "trtol=7"),
}

# Thick-oxide transients keep ngspice's default trtol, because with trtol=1
# ngspice stops with "timestep too small" at the end of a fast input ramp
# (prelay_rpt_hv_7 at 1.8 V, 18.4 ps slew, 14.3 fF, and at 3.3 V, 10 ps
# slew, 0.5 fF).
