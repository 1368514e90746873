#!/usr/bin/env python3
"""Type out the TULSE array netlist (16 user rows, one calibration row, 16 columns). It is the
schematic that LVS compares with the drawn array; the benches simulate its extraction."""

ROWS = 16
COLUMNS = 16

def main():
    bitlines = " ".join(f"BL{c}" for c in range(COLUMNS))
    wordlines = " ".join(f"WL{r}" for r in range(ROWS + 1))
    write_wordlines = " ".join(f"WWL{r}" for r in range(ROWS + 1))
    lines = [
        "* tulse_array: written by scripts/gen_array.py, do not edit",
        f".subckt tulse_array {bitlines} {wordlines} {write_wordlines} VDDA VSS",
    ]
    for row in range(ROWS + 1):
        # row 16 is the calibration row, farthest from the sense stage
        cell = "tulse_ccell" if row == ROWS else "tulse_cell"
        for column in range(COLUMNS):
            lines.append(f"xr{row}c{column} BL{column} WL{row} WWL{row} VDDA VSS {cell}")
    lines.append(".ends tulse_array")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
