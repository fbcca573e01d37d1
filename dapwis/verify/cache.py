import hashlib
import json
from pathlib import Path


# RESULT CACHE

class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def key(self, netlist_text, deck_text, seed, point, models_hash=""):
        digest = hashlib.sha256()
        for part in (netlist_text, deck_text, models_hash, str(seed), json.dumps(point, sort_keys=True)):
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()

    def get(self, key):
        path = self.folder / key[:2] / f"{key}.json"
        return json.loads(path.read_text()) if path.is_file() else None

    def put(self, key, record):
        path = self.folder / key[:2] / f"{key}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, sort_keys=True))


def key_text(flow, info, text_):
    # A deck with the paths of the models and the netlist replaced by names. A fault copy lives
    # in another folder, and its results must still be found when its netlist and decks are
    # unchanged.
    text_ = text_.replace(str(flow.models_path), "MODELS")
    return text_.replace(str(flow.netlist_path(info["cell"]).resolve()), "NETLIST")
