import comparator

FLOORPLAN = comparator.Floorplan(
    name="comp_low",
    bottom=[
        [[None, "XMN1", "XMLN", "XMN2", "XMO1", "XMLP", "XMO2", None], ["XMAN"], ["XMON"]],
    ],
    top=[
        [[None, "XMI1", "XMI2", "XMI2", "XMI1", None, "XMP1", "XMP2", None], ["XMAP"], ["XMOP"]],
        [[None, "XMT1", "XMT2", "XMT3", "XMB0", "XMT4", "XMT5", "XMT6", None]],
    ],
    bias="IBP",
    inputs=("INP", "INN"),
    outputs=("OUT",),
    fast=("DN", "DP", "MP", "O2", "NB"),
    offset=-1.0,
)

if __name__ == "__main__":
    comparator.main(FLOORPLAN)
