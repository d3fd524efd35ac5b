import os
import re
import subprocess
from pathlib import Path

PROMPT = re.compile(r"^ngspice \d+ -> ?")
ESCAPE = re.compile(r"\x1b\[[0-9;]*[A-Za-z]")
VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")

# ngspice 45 reports these on its console and carries on with the next command
ERRORS = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b",
    r"error:",
    r"no such command",
    r"is not available or has zero length",
    r"^\s*meas.* failed!\s*$",
    r"^command '.*' failed",
    r"no such file or directory",
    r"\baborted\b",
    r"timestep too small",
    r"simulation interrupted",
)]


class NgspiceError(RuntimeError):
    pass


def parse_values(lines):
    """Values from 'name = value' lines, as print and meas write them."""
    values = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def error_lines(lines, expected=()):
    allowed = [re.compile(pattern, re.IGNORECASE) for pattern in expected]
    return [line for line in lines
            if any(pattern.search(line) for pattern in ERRORS)
            and not any(pattern.search(line) for pattern in allowed)]


class Session:
    """One ngspice process in pipe mode, kept open for many commands."""

    def __init__(self, deck, program="ngspice", cwd=None, max_lines=1_000_000):
        self.deck = Path(deck).resolve()
        if not self.deck.is_file():
            raise FileNotFoundError(f"no deck {deck}")
        if any(character.isspace() for character in str(self.deck)):
            raise NgspiceError(f"ngspice's source command cannot take the path '{self.deck}'")
        self.max_lines = max_lines
        self.count = 0
        # a dumb terminal keeps readline from writing cursor escapes over long command echoes
        environment = dict(os.environ, TERM="dumb")
        self.process = subprocess.Popen(
            [program, "-p"], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=cwd, env=environment)

        # set the thread count first, because a control section in the deck can already run an analysis
        try:
            self.command("set num_threads=1")
            self.command(f"source {self.deck}")
        except Exception:
            self.close()
            raise

    def _is_echo(self, line, sent):
        text = PROMPT.sub("", line).strip()
        if not text:
            return True
        if text.startswith("<"):
            return any(command.endswith(text[1:]) for command in sent)
        return text in sent

    def command(self, text, expected=()):
        """Send one or more command lines and return the output lines.

        Lines that match an expected pattern are not taken as errors, such as the
        interruption that a stop breakpoint reports.
        """
        if self.process.poll() is not None:
            raise NgspiceError(f"ngspice has exited with code {self.process.returncode}")
        self.count += 1
        sentinel = f"@@lsp_done_{self.count}@@"
        sent = [line.strip() for line in text.splitlines() if line.strip()]
        try:
            self.process.stdin.write("\n".join(sent + [f"echo {sentinel}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise NgspiceError(f"ngspice closed its input before '{text}'") from error

        output = []
        for _ in range(self.max_lines):
            raw = self.process.stdout.readline()
            if raw == "":
                code = self.process.wait()
                tail = "\n".join(output[-20:])
                raise NgspiceError(f"ngspice exited with code {code} during '{text}'\n{tail}")
            line = ESCAPE.sub("", raw).rstrip("\r\n")
            if PROMPT.sub("", line).strip() == sentinel:
                break
            if not self._is_echo(line, sent + [f"echo {sentinel}"]):
                output.append(PROMPT.sub("", line))
        else:
            raise NgspiceError(f"'{text}' wrote more than {self.max_lines} lines")

        errors = error_lines(output, expected)
        if errors:
            raise NgspiceError(f"ngspice rejected '{text}':\n" + "\n".join(errors))
        return output

    def values(self, *names):
        """Print the named vectors or expressions and return their values by name."""
        values = parse_values(self.command("print " + " ".join(names)))
        found = {key.lower().replace(" ", ""): value for key, value in values.items()}
        result = {}
        for name in names:
            key = name.lower().replace(" ", "")
            if key not in found:
                raise NgspiceError(f"print wrote no value for '{name}'")
            result[name] = found[key]
        return result

    def alter(self, **parameters):
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value}")
        self.command("reset")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            if not stream.closed:
                stream.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
