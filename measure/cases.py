import re

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", re.I)


class CaseError(ValueError):
    pass


def parse_case(name, corners):
    """Corner, sample and at= parameters of a signoff case folder such as ff_hot_iref_4n_sample_3."""
    corner = next((corner for corner in corners if name == corner or name.startswith(corner + "_")), None)
    if corner is None:
        raise CaseError(f"case folder {name!r} names no corner")
    tokens = name[len(corner) + 1:].split("_") if name != corner else []
    sample, params, key = None, [], []
    while tokens:
        token = tokens.pop(0)
        if token == "sample" and not key and tokens and tokens[0].isdigit() and sample is None:
            sample = int(tokens.pop(0))
        elif key and NUMBER.fullmatch(token):
            params.append(("_".join(key), token))
            key = []
        else:
            key.append(token)
    if key:
        raise CaseError(f"case folder {name!r}: cannot read {'_'.join(key)!r}")
    return corner, sample, tuple(sorted(params))
