import numpy as np

from zarva_ladder.linearity import (FULL_SCALE, code_errors, currents_by_code, endpoint_lsb,
                                    print_figures, read_columns)

CODES_FILE = "function_codes.txt"
PATTERN = np.array([0, 1, 31, 32, 127, 128, 200, 255])
NANO = 1e9


def figures(path):
    codes, currents = read_columns(path)
    currents = currents_by_code(codes, currents, PATTERN)

    zero_current = currents[PATTERN == 0][0]
    full_current = currents[PATTERN == FULL_SCALE][0]
    lsb = endpoint_lsb(zero_current, full_current)
    errors = code_errors(PATTERN, currents, zero_current, lsb)

    return {
        "lsb_na": lsb * NANO,
        "code_error_max_lsb": float(np.max(np.abs(errors))),
    }


def main():
    print_figures("function_post", lambda directory: figures(directory / CODES_FILE))


if __name__ == "__main__":
    main()
