"""Write model_params_ideal.txt, the ideal cascade that the model tests start from."""
from pathlib import Path

SECTIONS = (  # f0 at code 4 in the 5 MHz range (Hz), Q, signed DC gain, a3 (1/V^2)
    (3.72e6, 0.53, -0.99, -2.0e-3),
    (4.36e6, 0.85, -1.00, 1.5e-3),
    (4.92e6, 2.63, 1.005, -4.0e-3),
)

# Trim conductance over that of code 4: a main leg and three switched branches, trim2 the MSB
TRIM_MAIN = 0.7813
TRIM_BRANCHES = (0.3047, 0.1484, 0.0703)


def code_scale(code):
    bits = ((code >> 2) & 1, (code >> 1) & 1, code & 1)
    return TRIM_MAIN + sum(g*(1 - b) for g, b in zip(TRIM_BRANCHES, bits))


def rows():
    for section, (f0, q, gain, a3) in enumerate(SECTIONS, start=1):
        for range_bit in (0, 1):
            for code in range(8):
                f0_code = f0*code_scale(code)/(1 + range_bit)
                yield f"{section} {range_bit} {code} {f0_code:.1f} {q} {gain} {a3:.3e}"


def main():
    lines = ["# Ideal stagger-tuned cascade, code 4 nominal, the 2.5 MHz range at half",
             "# written by tests/cases/model_params_ideal.py",
             "# section range code f0_hz q gain a3_per_v2"]
    lines += rows()
    Path(__file__).with_suffix(".txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
