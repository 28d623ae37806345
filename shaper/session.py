"""An ngspice session kept open on one circuit, driven through its pipe mode.

One session is one mismatch sample: alterparam and reset keep the draw, so a
trim search sees the same circuit at every code.
"""

import os
import re
import subprocess
import threading

MARK = "@@shaper-session-ready@@"
MAX_LINES = 200000
# A whole-circuit deck runs up to about 25 minutes and a session command a few; a hang
# fails with ngspice named after these.
BATCH_LIMIT_S = 3600
COMMAND_LIMIT_S = 1800
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
             f"setcs sourcepath = ( $sourcepath {ROOT} )\n")
PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")
FAILURES = ("error", "simulation interrupted", "timestep too small", "singular matrix",
            "no convergence", "not available or has zero length")


class SessionError(RuntimeError):
    pass


def first_failure(lines, ignored=()):
    """First line in which ngspice reports a failure, or None."""
    for line in lines:
        lowered = line.lower()
        if any(text in line for text in ignored):
            continue
        if any(failure in lowered for failure in FAILURES):
            return line.strip()
    return None


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def run_batch(deck, folder):
    """Run a deck in batch mode and refuse a run that reports an error."""
    write_spiceinit(folder)
    log_path = os.path.join(folder, os.path.basename(deck) + ".log")
    with open(log_path, "w") as log:
        try:
            code = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   timeout=BATCH_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise SessionError(f"ngspice did not finish {deck} within {BATCH_LIMIT_S} s") from None
    with open(log_path) as log:
        failure = first_failure(log)
    if failure:
        raise SessionError(f"{log_path}: {failure}")
    if code != 0:
        raise SessionError(f"ngspice exited with {code}, see {log_path}")
    return log_path


class Session:
    def __init__(self, deck, folder):
        deck = os.path.abspath(deck)
        self.temperature = None
        self.folder = folder
        write_spiceinit(folder)
        if not os.path.isfile(deck):
            raise SessionError(f"no deck {deck}")
        # A deck with errors makes interactive ngspice wait for an answer, so
        # it is parsed once in batch mode first, where nothing waits.
        try:
            check = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   timeout=BATCH_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise SessionError(f"ngspice did not parse {deck} within {BATCH_LIMIT_S} s") from None
        # a deck without analyses is what a session starts from
        failure = first_failure(check.stdout.splitlines(), ignored=("incomplete or empty netlist",))
        if failure:
            raise SessionError(f"{deck}: {failure}")
        if "Circuit:" not in check.stdout:
            raise SessionError(f"{deck}: ngspice read no circuit")
        self.log = open(os.path.join(folder, "session.log"), "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        loaded = self.command("echo loaded")
        if not any(line.startswith("Circuit:") for line in loaded):
            raise SessionError(f"ngspice loaded no circuit from {deck}")

    def command(self, text):
        """Send commands and return what ngspice printed, refusing any error."""
        if self.process.poll() is not None:
            raise SessionError("ngspice has exited")
        self.process.stdin.write(f"{text}\necho {MARK}\n")
        self.process.stdin.flush()

        # A hung ngspice is killed, which ends the read below.
        watchdog = threading.Timer(COMMAND_LIMIT_S, self.process.kill)
        watchdog.start()
        try:
            lines = self.read_answer(text, watchdog)
        finally:
            watchdog.cancel()

        # the prompt echoes each command, whose text may hold any word
        failure = first_failure(lines, ignored=("echo",))
        if failure:
            raise SessionError(f"ngspice said '{failure}' during: {text}")
        return lines

    def read_answer(self, text, watchdog):
        lines = []
        for _ in range(MAX_LINES):
            line = self.process.stdout.readline()
            if not line:
                if watchdog.finished.is_set():
                    raise SessionError(f"ngspice gave no answer within {COMMAND_LIMIT_S} s to: {text}")
                raise SessionError(f"ngspice ended during: {text}")
            self.log.write(line)
            if line.strip() == MARK:
                return lines
            lines.append(line.rstrip("\n"))
        raise SessionError(f"no end mark after {MAX_LINES} lines")

    def set_params(self, **values):
        for name, value in values.items():
            self.command(f"alterparam {name}={value:.9g}")
        # reset returns to the deck's own temperature
        self.command("reset")
        if self.temperature is not None:
            self.command(f"option temp={self.temperature:.6g}")

    def set_temperature(self, celsius):
        self.temperature = celsius
        self.command(f"option temp={celsius:.6g}")

    def operating_point(self, expressions):
        """Run op and return the value of each expression, in order."""
        self.command("op")
        return self.values(expressions)

    def values(self, expressions):
        """Value of each expression in the current plot, in order."""
        values = []
        for expression in expressions:
            found = None
            for line in self.command(f"print {expression}"):
                match = PRINTED.match(line.strip())
                if match:
                    try:
                        found = float(match.group(2))
                    except ValueError:
                        raise SessionError(f"unreadable value in '{line}'") from None
            if found is None:
                raise SessionError(f"no value printed for {expression}")
            values.append(found)
        return values

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()
