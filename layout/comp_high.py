import comparator

FLOORPLAN = comparator.Floorplan(
    name="comp_high",
    bottom=[
        [[None, "XMT1", "XMT2", "XMB0", "XMT3", "XMT4", None]],
        [[None, "XMI1A", "XMI2A", "XMI2B", "XMI1B", None], [None, "XMN1", "XMN2", None], ["XMAN"], ["XMON"]],
    ],
    top=[
        [[None, "XMP1", "XMLN", "XMLP", "XMO1", None], ["XMAP"], ["XMOP"]],
    ],
    bias="IBN",
    inputs=("INP", "INN"),
    outputs=("OUT",),
    fast=("DN", "DP", "MN", "O2", "NB"),
)

if __name__ == "__main__":
    comparator.main(FLOORPLAN)
