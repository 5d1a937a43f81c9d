"""One ngspice session per Qcrit search, in libngspice in a child process of the worker."""

import ctypes
import functools
import json
import os
import re
import select
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .. import deck, kit, ngspice

LIBRARY = "libngspice.so"
# Output that libngspice writes past its callbacks, and the child's own errors.
STRAY = "session.out"
# bound on ngspice -v and on a clean child's exit once its input closes
EXIT_SECONDS = 60

_VERSION = re.compile(r"\bngspice-(\S+)")


class SessionError(ngspice.SimulationError):
    pass


class Hung(SessionError):
    pass


def library_path():
    """The shared library installed beside the ngspice binary (PREFIX/bin, PREFIX/lib)."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SessionError("ngspice is not on PATH, so its shared library cannot be found")
    return Path(binary).resolve().parent.parent / "lib" / LIBRARY


@functools.lru_cache(maxsize=1)
def binary_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                            timeout=EXIT_SECONDS, env=ngspice.environment())
    match = _VERSION.search(result.stdout)
    if result.returncode != 0 or not match:
        raise SessionError(f"ngspice -v gave no version (exit {result.returncode})")
    return match.group(1)


def split_deck(text, param=deck.CHARGE_PARAM):
    """Circuit lines, the index and value of the parameter's line, and the control commands."""
    lines = text.splitlines()
    marks = [line.strip().lower() for line in lines]
    if marks.count(".control") != 1 or marks.count(".endc") != 1 or \
            marks.index(".endc") < marks.index(".control"):
        raise SessionError("a session deck needs exactly one .control block")
    start, end = marks.index(".control"), marks.index(".endc")
    circuit = lines[:start] + lines[end + 1:]
    commands = [line.strip() for line in lines[start + 1:end]
                if line.strip() and not line.strip().startswith("*")]

    pattern = re.compile(rf"\.param\s+{re.escape(param)}\s*=\s*(\S+)", re.I)
    found = [(index, match.group(1)) for index, line in enumerate(circuit)
             if (match := pattern.fullmatch(line.strip()))]
    if len(found) != 1:
        raise SessionError(f"a session deck needs exactly one '.param {param}=' line, "
                           f"not {len(found)}")
    if not circuit or circuit[-1].strip().lower() != ".end":
        raise SessionError("a session deck must end with .end")
    index, value = found[0]
    return circuit, index, value, commands


def changed_lines(loaded, circuit, param_index):
    """Circuit lines (1-based) that differ from the loaded deck, besides the title and parameter."""
    if len(loaded) != len(circuit):
        return [f"{len(circuit)} lines against {len(loaded)}"]
    return [f"line {index + 1}" for index, (old, new) in enumerate(zip(loaded, circuit))
            if index not in (0, param_index) and old != new]


class Session:
    """A deck loaded once into libngspice; each run alters the parameter and runs again.

    libngspice keeps its state in globals and reads .spiceinit at ngSpice_Init from the
    current folder, so every session is a child process started in the run folder, and a
    failed, crashed or hung run ends that process.
    """

    def __init__(self, folder, library=None, param=deck.CHARGE_PARAM):
        self.folder = ngspice.prepare(folder)
        self.library = Path(library) if library else library_path()
        self.param = param
        self.loaded = None
        self.runs = 0
        self.process = None
        self._buffer = b""
        self._start()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    # child process

    def _start(self):
        if not self.library.is_file():
            raise SessionError(f"no ngspice shared library {self.library}", self.folder)
        env = ngspice.environment()
        env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(kit.ROOT),
                                                          env.get("PYTHONPATH")]))
        with open(self.folder / STRAY, "w") as stray:
            self.process = subprocess.Popen(
                [sys.executable, "-m", "tripscreen.qcrit.session", str(self.library.resolve())],
                cwd=self.folder, env=env, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=stray)
        try:
            reply = self._request(None)
            output = "\n".join(text for _, text, _ in reply["steps"])
            if "error" in reply:
                raise SessionError(f"{self.library}: {reply['error']}", self.folder)
            threads = re.search(r"^num_threads=(\S*)$", output, re.M)
            if not threads or threads.group(1) != "1":
                raise SessionError(f"{self.folder}: the session did not read .spiceinit with "
                                   f"num_threads=1 ({threads.group(0) if threads else output!r})",
                                   self.folder)
            version = _VERSION.search(output)
            if not version or version.group(1) != binary_version():
                found = version.group(0) if version else "of no version"
                raise SessionError(f"{self.library} is {found}, but the ngspice binary is "
                                   f"ngspice-{binary_version()}", self.folder)
        except Exception:
            self.close(kill=True)
            raise

    def _request(self, request):
        """Send a request (None reads the greeting) and wait for the reply within the hang bound."""
        if self.process is None:
            raise SessionError(f"{self.folder}: the session has ended", self.folder)
        if request is not None:
            try:
                self.process.stdin.write((json.dumps(request) + "\n").encode())
                self.process.stdin.flush()
            except BrokenPipeError:
                self._ended()
        bound = ngspice.HUNG_SECONDS
        deadline = time.monotonic() + bound
        stream = self.process.stdout.fileno()
        while b"\n" not in self._buffer:
            left = deadline - time.monotonic()
            if left <= 0 or not select.select([stream], [], [], left)[0]:
                raise Hung(f"ngspice hung for more than {bound} s", self.folder)
            chunk = os.read(stream, 1 << 16)
            if not chunk:
                self._ended()
            self._buffer += chunk
        line, _, self._buffer = self._buffer.partition(b"\n")
        return json.loads(line)

    def _ended(self):
        code = self.process.wait()
        self.close(kill=True)
        stray = (self.folder / STRAY).read_text(errors="replace").strip().splitlines()
        raise SessionError(f"{self.folder}: the session process ended with {code}"
                           + (f": {stray[-1]}" if stray else ""), self.folder)

    def close(self, kill=False):
        if self.process is None:
            return
        process, self.process = self.process, None
        if not kill:
            process.stdin.close()
            try:
                process.wait(timeout=EXIT_SECONDS)
            except subprocess.TimeoutExpired:
                kill = True
        if kill:
            process.kill()
            process.wait()
        process.stdout.close()
        if not process.stdin.closed:
            process.stdin.close()

    # runs

    def run(self, text, name="deck"):
        """Write NAME.sp and NAME.log as ngspice.run does, and return the printed values."""
        deck_file = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck_file.write_text(text)
        log.unlink(missing_ok=True)
        try:
            circuit, index, value, commands = split_deck(text, self.param)
            if self.loaded is not None:
                changed = changed_lines(self.loaded, circuit, index)
                if changed:
                    raise SessionError(f"{deck_file}: differs from the loaded deck in "
                                       f"{', '.join(changed[:5])}", self.folder)
            self.runs += 1
            lines = [f"session run {self.runs} of {self.param} = {value} in {deck_file.name}",
                     circuit[0]]
            if self.loaded is None:
                requests = [{"circuit": circuit}, {"commands": commands}]
            else:
                # reset reloads the circuit with the new value and undoes every alter,
                # so the deck's alters run again after it
                requests = [{"commands": ["destroy all", f"alterparam {self.param} = {value}",
                                          "reset", *commands]}]
            # a circuit that does not load is not run, as in a batch run
            for request in requests:
                try:
                    reply = self._request(request)
                except Hung as error:
                    log.write_text("\n".join(lines + [str(error)]) + "\n")
                    raise Hung(f"{deck_file}: ngspice hung", self.folder) from None
                failed = []
                for label, output, code in reply["steps"]:
                    lines += [f"> {label}", *output.splitlines()]
                    if code:
                        failed.append(f"'{label}' returned {code}")
                if reply.get("exit") is not None:
                    failed.append(f"ngspice asked to exit with status {reply['exit']}")
                lines += [f"> session: {note}" for note in failed]
                log.write_text("\n".join(lines) + "\n")
                # an error line names the cause better than the return code
                values = ngspice.parse_log(log)
                if failed:
                    raise SessionError(f"{log}: {'; '.join(failed)}", self.folder)
            self.loaded = circuit
            return values
        except Exception:
            self.close(kill=True)
            raise


# child side: a thin binding of sharedspice.h

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Library:
    """ngSpice_Init, ngSpice_Circ and ngSpice_Command, with the output gathered per call."""

    def __init__(self, path):
        self.output = []
        self.exit = None
        self.handle = ctypes.CDLL(path)
        self.handle.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT,
                                             ctypes.c_void_p, ctypes.c_void_p, BACKGROUND,
                                             ctypes.c_void_p]
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.libc = ctypes.CDLL(None)
        # ctypes must hold the callbacks for as long as the library may call them
        self.callbacks = (SEND_CHAR(self._send_char), SEND_STAT(self._send_stat),
                          CONTROLLED_EXIT(self._controlled_exit), BACKGROUND(self._background))
        char, stat, controlled_exit, background = self.callbacks
        self.init_code = self.handle.ngSpice_Init(char, stat, controlled_exit, None, None,
                                                  background, None)

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for stream in ("stdout ", "stderr "):
            if line.startswith(stream):
                line = line[len(stream):]
                break
        self.output.append(line)
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _controlled_exit(self, status, unload, on_quit, ident, user):
        self.exit = status
        return 0

    def _background(self, running, ident, user):
        return 0

    def take(self):
        self.libc.fflush(None)
        text = "\n".join(self.output)
        self.output.clear()
        return text

    def circuit(self, lines):
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        return self.handle.ngSpice_Circ(array)

    def command(self, text):
        return self.handle.ngSpice_Command(text.encode())


def serve(library):
    """Answer the worker's requests on stdin, one JSON line each, until stdin closes."""
    replies = os.fdopen(os.dup(1), "w")
    os.dup2(2, 1)
    stray = open(STRAY, errors="replace")
    stray.seek(0, os.SEEK_END)

    def answer(reply):
        replies.write(json.dumps(reply) + "\n")
        replies.flush()

    def with_stray(steps):
        text = stray.read()
        if text:
            steps.append(["output outside the callbacks", text, 0])
        return steps

    try:
        binding = Library(library)
    except (OSError, AttributeError) as error:
        answer({"error": f"cannot load the library: {error}", "steps": []})
        return 1
    if binding.init_code != 0:
        answer({"error": f"ngSpice_Init returned {binding.init_code}", "steps": []})
        return 1
    steps = [["ngSpice_Init", binding.take(), 0]]
    for text in ("echo num_threads=$num_threads", "version -s"):
        code = binding.command(text)
        steps.append([text, binding.take(), code])
    answer({"steps": with_stray(steps), "exit": binding.exit})

    for line in sys.stdin:
        request = json.loads(line)
        steps = []
        if "circuit" in request:
            code = binding.circuit(request["circuit"])
            steps.append(["ngSpice_Circ", binding.take(), code])
        for text in request.get("commands", []):
            if binding.exit is not None:
                break
            code = binding.command(text)
            steps.append([text, binding.take(), code])
        answer({"steps": with_stray(steps), "exit": binding.exit})
        if binding.exit is not None:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(serve(sys.argv[1]))
