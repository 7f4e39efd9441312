# ----------------------------------------------------------------------------
# column_deck.py : deck text shared by the column's generated benches
# ----------------------------------------------------------------------------
# The pattern bench (tools/pattern.py) and the thresholds bench
# (tools/thresholds.py) load the column the same way: one instance, 5 fF of
# host capture on each output, a defined start for the storage and output
# latches, and static lines driven through the kit's buffer cells.

ROWS = 7


def column_instance():
    """The column and the host's capture load on T1 to T7."""
    lines = ["xcol vdd 0 ibias clk pad paden in1 in2 in3 in4 in5 in6 in7",
             "+ wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wd test rep trim3 trim2 trim1 trim0 half",
             "+ t1 t2 t3 t4 t5 t6 t7 tarcol_column",
             "* host capture load"]
    lines += [f"ct{index} t{index} 0 5f" for index in range(1, ROWS + 1)]
    return "\n".join(lines) + "\n"


def initial_conditions():
    """Storage cells hold 0 and output latches show 0 at the start."""
    nodes = [f"v(xcol.xcell{row}.q)=0 v(xcol.xcell{row}.qb)={{vdd}}"
             for row in range(1, ROWS + 1)]
    nodes += [f"v(t{index})=0 v(xcol.xout{index}.tb)={{vdd}}"
              for index in range(1, ROWS + 1)]
    return "\n+ ".join(nodes)


def static_line(name, level):
    """A level held for the whole run, driven through a kit buffer from VDRV."""
    return (f"v{name}_src {name}_src 0 dc {{{level}*vdd}}\n"
            f"xb{name} {name} {name}_src vdrv 0 sg13g2_buf_1\n")


def held_low(names):
    """Lines that stay low for a whole run, sharing one kit buffer. A buffer
    for each would add four transistors apiece to every time point."""
    lines = ["vheld_low_src held_low_src 0 dc 0",
             "xbheld_low held_low held_low_src vdrv 0 sg13g2_buf_1"]
    lines += [f"vtie_{name} {name} held_low 0" for name in names]
    return "\n".join(lines) + "\n"
