import numpy as np

from zarva_ladder.linearity import (CONTROL_COUNT, InputError, analyse, control_matrix, currents_by_code,
                                    print_figures, read_table)

READ_CODES = (31, 224)          # every control is on at one of them and off at the other
LOAD_ROW = CONTROL_COUNT
NANO = 1e9


def pairs_file(code):
    return f"dnl_pairs_{code}.txt"


def read_pairs(path):
    """Output and dump currents of the twelve pairs, then the load current, rows 0 to 12 each exactly once."""
    table = read_table(path)
    if table.shape[1] != 4:
        raise InputError(f"{path}: expected index, output, index, dump on each line")
    if np.any(table[:, 0] != table[:, 2]):
        raise InputError(f"{path}: the two columns of indices differ")
    rows = np.arange(CONTROL_COUNT + 1)
    return currents_by_code(table[:, 0], table[:, 1], rows), currents_by_code(table[:, 0], table[:, 3], rows)


def output_side(outputs):
    """Each control's current into IOUT when on and when off, from the read codes."""
    states = control_matrix(READ_CODES).astype(bool)
    if not np.all(states.sum(axis=0) == 1):
        raise InputError("each control must be on at exactly one read code")
    on = np.where(states[0], outputs[0][:CONTROL_COUNT], outputs[1][:CONTROL_COUNT])
    off = np.where(states[0], outputs[1][:CONTROL_COUNT], outputs[0][:CONTROL_COUNT])
    return on, off


def figures(directory):
    outputs, dumps = zip(*(read_pairs(directory / pairs_file(code)) for code in READ_CODES))
    on, off = output_side(outputs)

    # Code currents from what reaches IOUT
    currents = off.sum() + control_matrix(np.arange(256)) @ (on - off)
    result = analyse(currents)

    states = control_matrix(READ_CODES).astype(bool)
    on_dump = np.where(states[0], dumps[0][:CONTROL_COUNT], dumps[1][:CONTROL_COUNT])
    load_error = max(abs(output[LOAD_ROW] - output[:CONTROL_COUNT].sum()) for output in outputs)
    return {
        "dnl_abs_max_lsb": result.dnl_abs_max,
        "dnl_min_lsb": result.dnl_min,
        "step_min_na": result.step_min * NANO,
        "inl_abs_max_lsb": result.inl_abs_max,
        "lsb_na": result.lsb * NANO,
        "steering_error_lsb": load_error / result.lsb,
        "output_share_min": float(np.min(on / (on + on_dump))),
        "off_output_max_na": float(np.max(np.abs(off))) * NANO,
    }


def main():
    print_figures("dnl_post", figures)


if __name__ == "__main__":
    main()
