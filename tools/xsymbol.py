"""Box symbol of a typed array: the first half of its ports down the left side, the rest down the right."""


def symbol(ports):
    half = (len(ports) + 1) // 2
    top, bottom = -half / 2 * 20 - 20, half / 2 * 20 + 10
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"P 4 5 -60 {top} 60 {top} 60 {bottom} -60 {bottom} -60 {top} {{}}"]
    for index, (name, direction) in enumerate(ports):
        left = index < half
        x = -80 if left else 80
        y = ((index if left else index - half) - half / 2) * 20
        inner = -60 if left else 60
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"T {{{name}}} {inner + (4 if left else -4)} {y - 6} 0 {0 if left else 1} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} 0 {top - 20} 0 0 0.25 0.25 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {bottom + 4} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(lines) + "\n"
