from dataclasses import dataclass


@dataclass
class Result:
    ok: bool
    check: str
    cell: str
    item: str
    text: str

    def line(self):
        return f"{'PASS' if self.ok else 'FAIL'} {self.check} {self.cell} {self.item}: {self.text}"
