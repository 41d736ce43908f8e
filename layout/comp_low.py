import comparator

FLOORPLAN = comparator.Floorplan(
    name="comp_low",
    bottom=[
        [["XMIN"], [None, "XMC1", "XMLN", "XMC2", "XMO1", "XMLP", "XMO2", None], ["XMAN"], ["XMON"]],
    ],
    top=[
        [["XMSW"], ["XMIP"], [None, "XMI1A", "XMI2A", "XMI2B", "XMI1B", None], [None, "XMS1", "XMS2", None],
         ["XMAP"], ["XMOP"]],
        [[None, "XMK1", "XMK2", "XMB0", "XMK3", "XMT1", "XMK4", "XMK5", None]],
    ],
    bias="IBP",
    inputs=("INP", "INN", "DIS"),
    outputs=("OUT",),
    fast=("DN", "DP", "MID", "O2", "NB"),
    offset=-6,
)

if __name__ == "__main__":
    comparator.main(FLOORPLAN)
