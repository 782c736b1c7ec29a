"""Weight estimator: the trim word from raw test-mode codes at two forced coarse codes.

Each input is converted twice in test mode, once with the coarse trials forced to
R = 16 and once to R = 17, and raw shows the forced bits and the backend code B.
One coarse step is W backend LSB, so B(16) - B(17) averages to W over inputs spread
across one output LSB, and trim = 64 (W - 24)."""
import sys

# trial bits, trial 1 (weight 16) first, as force_code[5:0] and raw[11:6] carry them
FORCE_LOW = 0b100000
FORCE_HIGH = 0b100001
BACKEND_MAX = 63
TRIM_MAX = 1023


class EstimatorError(Exception):
    pass


def coarse_value(bits):
    weights = (16, 8, 4, 2, 1, 1)
    return sum(weight for position, weight in enumerate(weights) if bits >> (5 - position) & 1)


def difference(raw_low, raw_high):
    """B(16) - B(17) from one input's pair of raw words."""
    for raw, forced in ((raw_low, FORCE_LOW), (raw_high, FORCE_HIGH)):
        if not isinstance(raw, int) or not 0 <= raw < 4096:
            raise EstimatorError(f"raw word {raw!r} is not a 12-bit code")
        if raw >> 6 != forced:
            raise EstimatorError(f"raw word {raw:012b} does not carry the forced coarse bits {forced:06b}")
        backend = raw & BACKEND_MAX
        # a backend code at either end may be clipped, which would bias the average
        if backend in (0, BACKEND_MAX):
            raise EstimatorError(f"backend code {backend} at the end of its range")
    return (raw_low & BACKEND_MAX) - (raw_high & BACKEND_MAX)


def weight(pairs):
    """Average B(16) - B(17) over (raw at R = 16, raw at R = 17) pairs."""
    pairs = list(pairs)
    if len(pairs) < 2:
        raise EstimatorError(f"{len(pairs)} input pairs, the procedure needs inputs across one LSB")
    differences = [difference(low, high) for low, high in pairs]
    average = sum(differences) / len(differences)
    if average <= 0:
        raise EstimatorError(f"B(16) - B(17) averages {average:g}, a coarse step must raise the weight")
    return average


def trim_word(pairs):
    measured = weight(pairs)
    trim = round(64 * (measured - 24))
    if not 0 <= trim <= TRIM_MAX:
        raise EstimatorError(f"weight {measured:g} needs trim {trim}, outside 0 to {TRIM_MAX}")
    return trim


def read_records(path):
    """Lines of 'forced_code raw', both in decimal; each R = 16 line is paired with the next R = 17 line."""
    lows, highs = [], []
    try:
        with open(path) as source:
            for number, line in enumerate(source, 1):
                text = line.split("#")[0].strip()
                if not text:
                    continue
                fields = text.split()
                if len(fields) != 2:
                    raise EstimatorError(f"{path}:{number}: expected 'forced_code raw', got {line.strip()!r}")
                forced, raw = (int(field) for field in fields)
                if forced == FORCE_LOW:
                    lows.append(raw)
                elif forced == FORCE_HIGH:
                    highs.append(raw)
                else:
                    raise EstimatorError(f"{path}:{number}: forced code {forced:06b} is neither R = 16 nor R = 17")
    except (OSError, ValueError) as error:
        raise EstimatorError(f"cannot read {path}: {error}") from error
    if len(lows) != len(highs):
        raise EstimatorError(f"{path}: {len(lows)} records at R = 16 and {len(highs)} at R = 17")
    return list(zip(lows, highs))


def main(argv):
    if len(argv) != 2:
        print("usage: weight_estimator.py RECORDS", file=sys.stderr)
        return 2
    try:
        pairs = read_records(argv[1])
        print(f"weight = {weight(pairs):.4f}")
        print(f"trim = {trim_word(pairs)}")
    except EstimatorError as error:
        print(f"weight_estimator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
