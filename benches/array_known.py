import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sunline.measure import MeasureError, read_figures  # noqa: E402

EXPECTED_SHIFT = (0.4, 0.6)  # 5.5 fF on one pd of about 1.1 pF slows that pixel by 0.5 %


def spread(log):
    figures = read_figures(log)
    if "spread_pct" not in figures:
        raise MeasureError(f"{log} holds no spread_pct")
    return figures["spread_pct"]


def main(plain_log, known_log):
    plain, known = spread(plain_log), spread(known_log)
    shift = known - plain
    print(f"spread_pct without the added capacitance = {plain:.4f}")
    print(f"spread_pct with 5.5 fF on pd4 = {known:.4f}")
    print(f"shift = {shift:.4f} (expected {EXPECTED_SHIFT[0]} to {EXPECTED_SHIFT[1]})")
    if not EXPECTED_SHIFT[0] <= shift <= EXPECTED_SHIFT[1]:
        print("array-known: FAIL, the bench does not resolve the added capacitance")
        return 1
    print("array-known: PASS")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: array_known.py PLAIN_POST_LOG KNOWN_POST_LOG")
    try:
        sys.exit(main(*sys.argv[1:]))
    except MeasureError as error:
        sys.exit(f"array-known: FAIL, {error}")
