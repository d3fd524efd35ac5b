import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).parent))
from sch import Cell

FINGER = 0.6
UNIT_LENGTH = 4
FIXED_FINGERS = 26
SENSE_FINGERS = 15
BITS = 6


def dac():
    ports = [("in", "IREF")] + [("in", f"T{bit}") for bit in range(BITS)]
    ports += [("out", "IDAC"), ("inout", "VDD"), ("inout", "VSS")]
    cell = Cell("lsp_dac", ports, "xschem/gen/lsp_dac.py")

    # The unit array is the diode of the output branch, not a mirror of the IREF pin, so its
    # 150 um2 of gate is charged by I_dac, three times IREF. The pin is the drain of a sense copy
    # and the integrating node of the loop, so it sits two gate drops below VDD, not one.

    # sense copy
    cell.pmos("MPSENSE", d="IREF", g="D", s="VDD", w=SENSE_FINGERS * FINGER, l=2, ng=SENSE_FINGERS,
              note="sets g(32) = 3, l = 2 to save gate area")

    # dac diode, fixed part and bits
    cell.pmos("MPFIX", d="D", g="D", s="VDD", w=FIXED_FINGERS * FINGER, l=2, ng=FIXED_FINGERS,
              note="fixed part, 48 units at l = 2 to save gate area")
    for bit in range(BITS):
        fingers = 2 ** bit
        cell.pmos(f"MPU{bit}", d=f"U{bit}", g="D", s="VDD", w=fingers * FINGER, l=UNIT_LENGTH,
                  ng=fingers, note=f"{fingers} x 2.4 um2 units for dnl, on i_dac not iref")
        cell.pmos(f"MPSW{bit}", d="D", g=f"TB{bit}", s=f"U{bit}", w=fingers * 0.15, l=1, ng=fingers,
                  note="leaks in proportion to its bit")
        cell.nmos(f"MNINV{bit}", d=f"TB{bit}", g=f"T{bit}", s="VSS", w=0.15, l=0.13,
                  note="short l has the lowest ff leakage")
        cell.pmos(f"MPINV{bit}", d=f"TB{bit}", g=f"T{bit}", s="VDD", w=0.15, l=0.13,
                  note="trim inverter")

    # output pass device and loop capacitor
    cell.pmos("MPPASS", d="IDAC", g="IREF", s="D", b="D", w=16, l=0.5, ng=8,
              note="own well and wide, keeps the pin high")
    cell.mim("CPIN", "IREF", "VSS", w=7, l=7, note="loop dominant pole")
    cell.mim("CPINUP", "IREF", "VDD", w=7, l=7, note="pin starts mid-supply, small overshoot")

    # wire loads
    cell.cpara("CWD", "D", "VSS", "5f", note="unit array gate wiring")
    cell.cpara("CWIREF", "IREF", "VSS", "2f", note="estimated wire load")
    return cell


if __name__ == "__main__":
    for cell in [dac()]:
        cell.write(sys.argv[1])
