"""Types out the unit devices of the column mirror's input half and base legs (circuits/cascode_mirror.sp)."""

UNIT = "sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38"
HALVES = (("xmi", "ai", 91), ("xmo", "ao", 84))


def lines(prefix, drain, count):
    return [f"{prefix}{index} {drain} in vdd vdd {UNIT}" for index in range(count)]


def main():
    for prefix, drain, count in HALVES:
        print("\n".join(lines(prefix, drain, count)))
        print()


if __name__ == "__main__":
    main()
