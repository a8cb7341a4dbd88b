from ..sizing import SizingError


class CaseError(SizingError):
    pass


def check_keys(case, required, optional=()):
    if not isinstance(case, dict):
        raise CaseError(f"{case!r} is not a table of keys")
    required, optional = set(required) | {"name"}, set(optional)
    missing = sorted(required - set(case))
    unknown = sorted(set(case) - required - optional)
    problems = []
    if missing:
        problems.append(f"lacks {', '.join(missing)}")
    if unknown:
        problems.append(f"has unknown keys {', '.join(unknown)} (known are {', '.join(sorted(required | optional))})")
    if problems:
        raise CaseError("; ".join(problems))
    if not isinstance(case["name"], str) or not case["name"]:
        raise CaseError(f"name = {case['name']!r} must be a cell name")


def number(case, key, default=None):
    value = case.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise CaseError(f"{key} = {value!r} must be a positive number")
    return float(value)


def whole(case, key, least, even=False, default=None):
    value = case.get(key, default)
    if isinstance(value, bool) or not isinstance(value, int) or value < least or (even and value % 2):
        kind = "an even whole number" if even else "a whole number"
        raise CaseError(f"{key} = {value!r} must be {kind} of at least {least}")
    return value


def choice(case, key, options, default=None):
    value = case.get(key, default)
    if value not in options:
        raise CaseError(f"{key} = {value!r} must be one of {', '.join(options)}")
    return value


def problems_to_error(problems):
    if problems:
        raise CaseError("; ".join(problems))
