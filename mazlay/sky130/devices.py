from dataclasses import dataclass


@dataclass(frozen=True)
class MosKind:
    name: str
    token: str
    model: str
    polarity: str
    finger_width_min: float
    finger_width_max: float
    length_min: float
    length_max: float


# the minimum width is the layout's (diff/tap.2) rather than the model's
# 0.36 um bin; the width maximum keeps a finger's far end within the latch-up
# distance of the row's tap strip
MOS = {
    "nfet_01v8": MosKind("nfet_01v8", "nfet", "sky130_fd_pr__nfet_01v8", "n", 0.42, 10.0, 0.15, 20.0),
    "pfet_01v8": MosKind("pfet_01v8", "pfet", "sky130_fd_pr__pfet_01v8", "p", 0.42, 10.0, 0.15, 20.0),
}
