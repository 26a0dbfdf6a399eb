# Transient run that stops once the loop has settled

import re
import resource
import subprocess
import time as clock

import measure
from loop_post import MARGIN
from measure import MeasureError

# a little beyond the time kept after settling, so the post never falls short
SPARE = 4e-9

# look again after this while the error is still above the settled band
STEP = 40e-9

PROBES = ["xdut.pfd_ref", "ph0"]


def next_stop(now, ref_rises, fb_rises, longest):
    # Return None once the run reaches the settling time plus the margin,
    # else the time at which to look again.
    settle = None
    if len(ref_rises) and len(fb_rises):
        errors = measure.phase_errors(ref_rises, fb_rises)
        try:
            settle = measure.settle_time(fb_rises, errors)
        except MeasureError:
            settle = None
    if settle is None:
        target = now + STEP
    else:
        target = settle + MARGIN + SPARE
        if now >= target:
            return None
    if now >= longest:
        return None
    return min(target, longest)


class Session:
    # ngspice in interactive mode on a pipe, so a run can be paused and resumed

    def __init__(self, deck, folder, name):
        self.folder = folder
        self.name = name
        self.path = folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log = (folder / f"{name}.log").open("w")
        self.count = 0
        self.started = clock.monotonic()
        self.cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self.process = subprocess.Popen(
            ["ngspice", "-i", str(self.path)], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, *commands):
        # Send the commands, then an echo, and read up to the echo.
        self.count += 1
        mark = f"session_mark_{self.count}"
        for command in commands:
            self.log.write(f"> {command}\n")
        self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.rstrip().endswith(mark) and "echo" not in line:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise MeasureError(f"ngspice ended during '{commands[0]}'; see {self.log.name}")
        self.log.writelines(lines)
        self.log.flush()
        for line in lines:
            lowered = re.sub(r"^ngspice \d+ -> ", "", line.lower()).strip()
            if (lowered.startswith("error") or "simulation(s) aborted" in lowered
                    or "timestep too small" in lowered):
                raise MeasureError(f"ngspice reported '{line.strip()}' on {self.path}")
        return lines

    def probe(self):
        # Write the detector inputs so far and read their rising edges.
        path = self.folder / f"{self.name}_check.wr"
        self.send(f"wrdata {path.name} " + " ".join(f"v({name})" for name in PROBES))
        wave = measure.read_wr(path, PROBES)
        level = self.vdd / 2
        return (wave["time"][-1], measure.edges(wave["time"], wave[PROBES[0]], level),
                measure.edges(wave["time"], wave[PROBES[1]], level))

    def run_until_settled(self, vdd, first, longest):
        # Pause at first, then until settle + MARGIN, looking again each STEP
        # while the error is above the band. The deck's .tran runs to longest.
        self.vdd = vdd
        self.send("set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames")
        stop = first
        self.send(f"stop when time > {stop:.6g}", "run")
        while True:
            now, ref_rises, fb_rises = self.probe()
            if now < stop * (1 - 1e-9) and now < longest * (1 - 1e-9):
                raise MeasureError(f"the run stopped at {now * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
            stop = next_stop(now, ref_rises, fb_rises, longest)
            if stop is None:
                return now
            measure.progress(f"loop_session: {self.name} at {now * 1e9:.0f} ns, "
                             f"going on to {stop * 1e9:.0f} ns")
            self.send("delete all", f"stop when time > {stop:.6g}", "resume")

    def close(self, *commands):
        # Run the closing commands, quit, and return wall and CPU seconds.
        if commands:
            self.send(*commands)
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        tail = self.process.stdout.read()
        self.log.write(tail)
        self.log.close()
        code = self.process.wait()
        if code != 0:
            raise MeasureError(f"ngspice exited with {code} on {self.path}")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - self.cpu_before
        return clock.monotonic() - self.started, cpu

