"""One error type for every bad input shtick meets.

A library designer must be able to find the problem from the message alone, so every
error names the file, the line, the cell and the problem (or the rule that cannot be met).
"""


class ShtickError(Exception):
    def __init__(self, problem, cell=None, line=None, path=None, rule=None):
        self.problem = problem
        self.cell = cell
        self.line = line
        self.path = path
        self.rule = rule
        super().__init__(self.__str__())

    def __reduce__(self):
        # keep every field across a worker process (cells are planned in parallel)
        return (ShtickError, (self.problem, self.cell, self.line, self.path, self.rule))

    def __str__(self):
        where = []
        if self.path:
            where.append(str(self.path) + (f":{self.line}" if self.line else ""))
        elif self.line:
            where.append(f"line {self.line}")
        if self.cell:
            where.append(f"cell {self.cell}")
        if self.rule:
            where.append(f"rule {self.rule}")
        prefix = ": ".join(where)
        return f"{prefix}: {self.problem}" if prefix else self.problem


class NoPlanError(ShtickError):
    """A cell that cannot be made in the row (no placement and routing fits within the
    plan's work bound), as opposed to bad input: `shtick build` exits 1, not 2."""

    def __reduce__(self):
        return (NoPlanError, (self.problem, self.cell, self.line, self.path, self.rule))
