import comparator

FLOORPLAN = comparator.Floorplan(
    name="comp_low",
    bottom=[
        [[None, "XMN1", "XMN2", "XMLN", "XMN3", "XMO1", "XMLP", "XMO2", "XMO3", None], ["XMAN"], ["XMON"]],
    ],
    top=[
        [[None, "XMI1A", "XMI2A", "XMI2B", "XMI1B", None, "XMP1", "XMP2", None], ["XMAP"], ["XMOP"]],
        [[None, "XMT1", "XMT2", "XMT3", "XMT4", "XMB0", "XMT5", "XMT6", "XMT7", "XMT8", None]],
    ],
    bias="IBP",
    inputs=("INP", "INN"),
    outputs=("OUT",),
    fast=("DN", "DP", "MP", "O2", "NB"),
    offset=-1.0,
)

if __name__ == "__main__":
    comparator.main(FLOORPLAN)
