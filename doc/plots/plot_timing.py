"""Write and read timing diagram, drawn from the architecture's numbers."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FRAME = 32.0
HIGH = 16.0
STEP = 1.0
FIRST_TAP = -5
LAST_TAP = 32
LAUNCH_TO_FIRST_TAP = 1.0
STOP_PHASE = 9.3
HELD_PERIODS = 3
FIRST_READ_AFTER_HELD = 10.0
SLOT = 15.0


def tap_time(tap, launch=0.0):
    return launch + LAUNCH_TO_FIRST_TAP + (tap - FIRST_TAP) * STEP


def digital(axes, row, edges, start_level, t_from, t_to, name, colour="black"):
    """A logic trace from a start level, toggled at every edge."""
    times, levels = [t_from], [start_level]
    level = start_level
    for edge in sorted(edge for edge in edges if t_from < edge < t_to):
        times += [edge, edge]
        levels += [level, 1 - level]
        level = 1 - level
    times.append(t_to)
    levels.append(level)
    axes.plot(times, [row + 0.6 * value for value in levels], color=colour, linewidth=1.0)
    axes.text(t_from - 0.02 * (t_to - t_from), row + 0.3, name, ha="right", va="center", fontsize=7)


def clock_edges(t_from, t_to):
    edges = []
    edge = -FRAME * 4
    while edge < t_to:
        edges += [edge, edge + HIGH]
        edge += FRAME
    return [edge for edge in edges if edge > t_from]


def write_panel(axes):
    t_from, t_to = -4.0, 44.0
    digital(axes, 7, clock_edges(t_from, t_to), 0, t_from, t_to, "clk")
    digital(axes, 6, [0.3, HIGH + 0.3], 0, t_from, t_to, "start")
    for row, tap in zip([5, 4, 3, 2], [-5, 0, 1, 31]):
        rise = tap_time(tap)
        digital(axes, row, [rise, rise + HIGH], 0, t_from, t_to, f"tap {tap}")

    # cell 1 tracks from tap -2 to tap 1
    track_from, track_to = tap_time(1 - 3), tap_time(1)
    axes.plot([t_from, t_to], [1.3, 1.3], color="grey", linewidth=0.6)
    axes.fill_between([track_from, track_to], 1.05, 1.55, color="#8fb3de")
    axes.text(0.5 * (track_from + track_to), 1.62, "track", fontsize=6, ha="center", va="bottom")
    axes.text(track_to + 1.0, 1.42, "hold", fontsize=6, va="bottom")
    axes.text(t_from - 0.02 * (t_to - t_from), 1.3, "cell 1", ha="right", va="center", fontsize=7)
    group_from, group_to = tap_time(-5), tap_time(8)
    digital(axes, 0, [group_from, group_to], 0, t_from, t_to, "g0")

    for tap in (0, 1):
        axes.axvline(tap_time(tap), color="grey", linewidth=0.4, linestyle=":")
    axes.annotate("", xy=(tap_time(1), 4.85), xytext=(tap_time(0), 4.85),
                  arrowprops=dict(arrowstyle="<->", linewidth=0.6))
    axes.text(tap_time(0.5), 4.95, "1.0 ns", ha="center", fontsize=6)
    axes.set_xlim(t_from, t_to)
    axes.set_title("write, one frame", fontsize=8)
    axes.set_xlabel("time from the launching clock edge (ns)", fontsize=7)


def read_panel(axes):
    t_from, t_to = -40.0, 175.0
    blocked = FRAME - STOP_PHASE
    held = blocked + HELD_PERIODS * FRAME
    first_read = held + FIRST_READ_AFTER_HELD
    clock = [edge - STOP_PHASE for edge in clock_edges(t_from - FRAME, t_to + FRAME)]
    digital(axes, 7, clock, 0, t_from, t_to, "clk")
    digital(axes, 6, [0.0, 8.0], 0, t_from, t_to, "stop")
    digital(axes, 5, [-STOP_PHASE + 0.3, -STOP_PHASE + HIGH + 0.3], 0, t_from, t_to, "start")
    digital(axes, 4, [held], 0, t_from, t_to, "held")
    digital(axes, 3, [first_read, first_read + SLOT], 0, t_from, t_to, "rsel i")
    digital(axes, 2, [first_read + SLOT, first_read + 2 * SLOT], 0, t_from, t_to, "rsel j")

    # vout follows the selected cell
    levels = [(t_from, 0.0), (held, 0.0), (held, 0.25), (first_read, 0.25), (first_read + 2.0, 0.55),
              (first_read + SLOT, 0.55), (first_read + SLOT + 2.0, 0.35), (first_read + 2 * SLOT, 0.35),
              (first_read + 2 * SLOT + 2.0, 0.25), (t_to, 0.25)]
    axes.plot([time for time, _ in levels], [1 + value for _, value in levels], color="black", linewidth=1.0)
    axes.text(t_from - 0.02 * (t_to - t_from), 1.3, "vout", ha="right", va="center", fontsize=7)

    axes.axvline(blocked, color="grey", linewidth=0.4, linestyle=":")
    axes.axvline(held, color="grey", linewidth=0.4, linestyle=":")
    axes.annotate("", xy=(held, 4.85), xytext=(blocked, 4.85), arrowprops=dict(arrowstyle="<->", linewidth=0.6))
    axes.text(0.5 * (blocked + held), 4.95, "3 periods", ha="center", fontsize=6)
    axes.text(first_read + SLOT / 2, 3.7, "15 ns", ha="center", fontsize=6)
    axes.set_xlim(t_from, t_to)
    axes.set_title("stop, hold and read", fontsize=8)
    axes.set_xlabel("time from the stop (ns)", fontsize=7)


def draw(path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.0, 3.5), dpi=100,
                                         gridspec_kw={"width_ratios": [1, 1.15]})
    write_panel(left)
    read_panel(right)
    for axes in (left, right):
        axes.set_ylim(-0.3, 7.9)
        axes.set_yticks([])
        axes.tick_params(labelsize=6)
        for side in ("left", "right", "top"):
            axes.spines[side].set_visible(False)
    figure.tight_layout(pad=0.3, w_pad=2.5)
    figure.savefig(path)


if __name__ == "__main__":
    draw(sys.argv[1])
