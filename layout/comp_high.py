import comparator

FLOORPLAN = comparator.Floorplan(
    name="comp_high",
    bottom=[
        [[None, "XMT1", "XMT2", "XMB0", "XMT3", "XMT4", None]],
        [[None, "XMI1A", "XMI2A", "XMI2B", "XMI1B", None], [None, "XMN1", "XMN2"], ["XMAN"], ["XMON"]],
    ],
    top=[
        [[None, "XMLN", "XMP1", "XMAP", "XMLP", "XMO1", None], ["XMOP"]],
    ],
    bias="IBN",
    inputs=("INP", "INN"),
    outputs=("OUT",),
    fast=("DN", "DP", "MN", "O2", "NB"),
    # The drain of XMO1 above the gate of XMAN, so that O2 crosses the channel in one straight line.
    offset=2.535,
    # OUT then crosses between O2 and NB, whose coupling XMAN multiplies.
    flipped=("XMON", "XMOP"),
    ties=(("XMN2", "XMAN"),),
    jumpers=(("XMAN", "XMON"),),
)

if __name__ == "__main__":
    comparator.main(FLOORPLAN)
