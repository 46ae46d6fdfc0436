"""Quick look at the typical loop"""
from .report import report, typical

if __name__ == "__main__":
    params = typical()
    print("model: typical loop, placeholder noise (not measured)", flush=True)
    print(f"model: the pump's trim ready {params.trim_power_on_s * 1e6:g} us after power-on and "
          f"{params.trim_closing_s * 1e6:g} us after each closing in the lock time, stated values, "
          f"not measured", flush=True)
    for name, value in report(params).items():
        print(f"{name} = {value:.6g}", flush=True)
