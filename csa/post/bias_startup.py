import os

from csa.post import report, startup

# the bias lines alone, since this bench leaves the output stage out
SIGNALS = {name: line for name, line in startup.SIGNALS.items() if name != "output"}


def bias_startup(folder):
    return startup.settling(os.path.join(folder, "bias_startup.raw"), SIGNALS)


if __name__ == "__main__":
    report.run("bias_startup", bias_startup)
