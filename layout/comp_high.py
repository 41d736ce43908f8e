import comparator

FLOORPLAN = comparator.Floorplan(
    name="comp_high",
    bottom=[
        [[None, "XMT1", "XMT2", "XMT3", "XMT4", "XMT5", "XMT6", "XMT7", "XMT8", "XMB0",
          "XMT9", "XMT10", "XMT11", "XMT12", "XMT13", "XMT14", "XMT15", "XMT16", None]],
        [[None, "XMI1A", "XMI2A", "XMI2B", "XMI1B", None], [None, "XMS1", "XMS2", None], ["XMAN1", "XMAN2"], ["XMBN"],
         ["XMON"]],
    ],
    top=[
        [[None, "XMC1", "XMLP", "XMC2", "XMC3", "XMO1", "XMO2", "XMLN", "XMO3", None], ["XMAP"], ["XMBP"], ["XMOP"]],
    ],
    bias="IBN",
    inputs=("INP", "INN"),
    outputs=("OUT",),
    fast=("DN", "DP", "MID", "O2", "NA", "NB"),
    offset=8,
)

if __name__ == "__main__":
    comparator.main(FLOORPLAN)
