import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from intrel import channel, sim


def main():
    rundir = sim.ROOT / "build" / "run" / "channel" / "plot"
    names = ("short", "long")
    f, responses = channel.simulated_s21(names, rundir)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name, colour in zip(names, ("tab:blue", "tab:red")):
        loss = -20 * np.log10(np.abs(responses[name]))
        at_reference = loss[np.argmin(np.abs(f - channel.REFERENCE_HZ))]
        axes.plot(f / 1e9, loss, color=colour, label=f"{name}, {at_reference:.2f} dB at 5 GHz")
        axes.plot(f / 1e9, channel.loss_db(channel.CHANNELS[name], f), color=colour, linestyle=":",
                  label=f"{name}, distributed line")
    axes.axvline(channel.REFERENCE_HZ / 1e9, color="grey", linewidth=0.8)
    axes.set_xlim(0, 15)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("Channel models: insertion loss between 50 ohm ports\n"
                   "ngspice .ac of the ladders, same deck as benches/channel.py")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper left")
    figure.tight_layout()
    output = sim.ROOT / "doc" / "plots" / "channel_loss.png"
    figure.savefig(output)
    print(f"wrote {output.relative_to(sim.ROOT)}")


if __name__ == "__main__":
    main()
