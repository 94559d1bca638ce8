from .loop import report

LOOPS = [(f"node {node}, code {code}", (f"outp{node}{code}", f"outn{node}{code}"), (f"sensep{node}{code}", f"sensen{node}{code}"))
         for node in ("x", "y") for code in (0, 15)]

if __name__ == "__main__":
    report("otaloop", LOOPS)
