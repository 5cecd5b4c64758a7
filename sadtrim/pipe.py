"""ngspice in pipe mode: one loaded circuit, commands sent in turns, each turn read up to its marker."""

import subprocess


class Session:
    def __init__(self, folder, name, text, errors, failure):
        """errors is the pattern of a failed turn's output, and failure the exception that a failed turn raises."""
        self.path = folder / f"{name}.sp"
        self.path.write_text(text)
        self.log = open(folder / f"{name}.log", "w")
        self.errors, self.failure = errors, failure
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, commands, marker):
        """Send the commands and return what ngspice printed up to the marker."""
        self.log.write(f"* {marker}\n")
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise self.failure(f"ngspice ended before {marker}; see {self.log.name}")
        self.log.flush()
        output = "".join(lines)
        if self.errors.search(output):
            raise self.failure(f"ngspice failed before {marker}; see {self.log.name}")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
