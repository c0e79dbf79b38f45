from zarva_ladder.linearity import (CONTROL_COUNT, analyse, control_matrix, currents_from_controls, print_figures,
                                    read_controls)

CONTROLS_FILE = "dnl_controls.txt"
CHECK_CODE = 127
NANO = 1e9


def figures(path):
    rows = read_controls(path, extra=1)
    controls, output = rows[:CONTROL_COUNT], rows[CONTROL_COUNT]
    result = analyse(currents_from_controls(controls))
    on_output = float(control_matrix([CHECK_CODE])[0] @ controls)
    return {
        "dnl_abs_max_lsb": result.dnl_abs_max,
        "dnl_min_lsb": result.dnl_min,
        "step_min_na": result.step_min * NANO,
        "inl_abs_max_lsb": result.inl_abs_max,
        "lsb_na": result.lsb * NANO,
        "steering_error_lsb": abs(output - on_output) / result.lsb,
    }


def main():
    print_figures("dnl_post", CONTROLS_FILE, figures)


if __name__ == "__main__":
    main()
