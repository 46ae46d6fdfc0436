"""Quick look at the typical loop"""
from .report import report, typical

if __name__ == "__main__":
    print("model: typical loop, placeholder noise (not measured)", flush=True)
    for name, value in report(typical()).items():
        print(f"{name} = {value:.6g}", flush=True)
