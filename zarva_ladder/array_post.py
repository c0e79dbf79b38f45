import numpy as np

from zarva_ladder.linearity import (BINARY_BITS, SEGMENTS, analyse, currents_by_code, currents_from_controls,
                                    print_figures, read_columns)

CONTROLS_FILE = "array_controls.txt"
NANO = 1e9


def figures(path):
    """The array bench holds every group on at once, so code 0 carries no current."""
    indices, currents = read_columns(path)
    controls = currents_by_code(indices, currents, np.arange(BINARY_BITS + SEGMENTS))
    result = analyse(currents_from_controls(controls))
    return {
        "dnl_abs_max_lsb": result.dnl_abs_max,
        "dnl_min_lsb": result.dnl_min,
        "inl_abs_max_lsb": result.inl_abs_max,
        "lsb_na": result.lsb * NANO,
    }


def main():
    print_figures("array_post", lambda directory: figures(directory / CONTROLS_FILE))


if __name__ == "__main__":
    main()
