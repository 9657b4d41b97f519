import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "signoff/enkir.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


def main():
    name, pdk_root = sys.argv[1], sys.argv[2]
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        sys.exit(f"no corner {name} in {LIMITS.name}: {', '.join(corners)}")
    corner = corners[name]
    models = MODELS.replace("$PDK_ROOT", pdk_root)
    process = corner["process"]
    print(f".lib {models}/cornerMOSlv.lib mos_{process}")
    print(f".lib {models}/cornerMOShv.lib mos_{process}")
    print(f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}")
    print(f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}")
    print(f".temp {corner['temp']}")
    print(f".param vdd={corner['vdd']} vddd={corner['params']['vddd']}")
    print(f"* corner {name}")


if __name__ == "__main__":
    main()
