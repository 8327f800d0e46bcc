def words(worst, unit, limits, where, values, outside=0):
    """A row's result as signoff words it in its report."""
    text = f"{worst:.7g} {unit}".strip() + f" ({limits}) at {where}"
    if len(values) > 1:
        text += f"; {len(values)} values from {min(values):.5g} to {max(values):.5g}"
        text += f", {outside} outside" * bool(outside)
    return text


def item(name, passed, text):
    return {"name": name, "status": "pass" if passed else "fail", "text": text}


def stretch_note(name, status, text):
    return f"stretch row {name}, {status}: {text}"


def spec_report(name, items=(), notes=(), verdict="PARTIAL", status="fail", inputs=None):
    return {"name": name, "verdict": verdict, "inputs": inputs or {},
            "checks": {"spec": {"status": status, "items": list(items), "notes": list(notes)}}}
