"""One ngspice process that loads a deck once and takes commands through a pipe.

A search that re-runs the same circuit with new source values (alter) needs the kit's models parsed
and expanded only once: in the whole stage that is about 40 s of CPU for each run it saves. Every
line ngspice prints goes to the session's log. A batch of commands ends at an echoed marker; an
error line in it, or ngspice ending early, fails the batch."""
import os
import queue
import re
import subprocess
import threading

from waveform import WaveformError

ERROR = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)


class Session:
    def __init__(self, deck, folder, log_path, program="ngspice"):
        self.log = open(log_path, "w")
        self.lines = queue.Queue()
        self.batches = 0
        self.marker = None
        try:
            self.process = subprocess.Popen([program, "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                            bufsize=1)
        except OSError as error:
            self.log.close()
            raise WaveformError(f"cannot start {program}: {error}") from error
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def _read(self):
        for line in self.process.stdout:
            self.log.write(line)
            self.log.flush()
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands):
        """Start a batch of commands; wait() collects it."""
        if self.marker is not None:
            raise WaveformError("a batch is still running")
        self.batches += 1
        self.marker = f"@@batch{self.batches}"
        try:
            for command in list(commands) + [f"echo {self.marker}"]:
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except OSError as error:
            raise WaveformError(f"ngspice took no commands: {error}") from error

    def wait(self):
        """The lines of the running batch; fails on an error line or an early end."""
        if self.marker is None:
            raise WaveformError("no batch is running")
        marker, self.marker = self.marker, None
        printed, errors = [], []
        while True:
            line = self.lines.get()
            if line is None:
                raise WaveformError(f"ngspice ended before {marker}")
            text = line.strip()
            if text.endswith(f"echo {marker}"):
                continue
            if text.endswith(marker):
                break
            printed.append(text)
            if ERROR.search(text):
                errors.append(text)
        if errors:
            raise WaveformError(f"ngspice: {errors[0]}")
        return printed

    def run(self, commands):
        self.send(commands)
        return self.wait()

    def close(self):
        """Quit ngspice; a non-zero exit fails."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        code = self.process.wait()
        self.reader.join()
        self.log.close()
        if code != 0:
            raise WaveformError(f"ngspice exited with {code}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.reader.join()
        self.log.close()


def run_batch(deck, folder, name, program="ngspice"):
    """Write a deck to FOLDER/NAME.sp and run it in batch mode there; the log is FOLDER/NAME.log.

    ngspice exits 0 after many failures inside a control section, so an error line in the log
    fails the run as well as a non-zero exit."""
    path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        with open(log_path, "w") as log:
            code = subprocess.run([program, "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise WaveformError(f"cannot start {program}: {error}") from error
    with open(log_path) as log:
        errors = [line.strip() for line in log if ERROR.search(line)]
    if errors:
        raise WaveformError(f"{name}: {errors[0]}")
    if code != 0:
        raise WaveformError(f"{name}: ngspice exited with {code}")
    return log_path
