"""Duty-cycle loop testbench"""

import resource
import sys

from saptx import loops

INPUT_DUTIES = (45.0, 55.0)


def zcal_answer(code):
    """The impedance comparator as for a reference that the search meets at trim code 8."""
    return 1 if code > 8 else 0


def main():
    header, netlist, folder = loops.bench_inputs("dcd")
    from saptx import logic

    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # characterise the detector and the corrector
    print("dcd: characterising dcd_detector and dcc", flush=True)
    figures = loops.characterise_dcd(header, netlist, folder)

    # close the duty loop through the logic for each input duty
    errors = []
    for duty_in in INPUT_DUTIES:
        model = loops.DcdModel(figures, input_duty_pct=duty_in)
        result = logic.run_loops(zcal_answer, model.decide)
        if not result.dcc_done or result.dcc_timeout:
            sys.exit(f"dcd: the duty loop did not finish for {duty_in:g}% in (state {result.state})")
        corrected = model.duty_pct(result.dcc_code)
        errors.append(abs(corrected - 50.0))
        print(f"dcd: {duty_in:g}% in: dcc code {result.dcc_code:+d}, {corrected:.3f}% at the final stage", flush=True)

    cpu = loops.child_cpu_s(start)
    print(f"dcd_corrected_pct = {max(errors):.4f}")
    print(f"detector_mv_per_pct = {figures.gain_v_per_pct * figures.ratio * 1e3:.4f}")
    print(f"detector_offset_chop0_mv = {figures.phase_offset_v(0) * 1e3:.4f}")
    print(f"detector_offset_chop1_mv = {figures.phase_offset_v(1) * 1e3:.4f}")
    print(f"comparator_offset_mv = {figures.comparator_offset_v * 1e3:.4f}")
    print(f"dcc_pct_per_code = {figures.pct_per_code:.4f}")
    print(f"simulated_ns = {figures.simulated_ns:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
