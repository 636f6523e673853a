from porvane.amplifier import budget, cascade


def predistorted_without_ngspice(monkeypatch, data, name):
    """budget.predistort with the fit and the operating point replaced, so that only the record is written."""
    monkeypatch.setattr(budget, "output_common_mode", lambda *args: 0.25)
    monkeypatch.setattr(cascade, "predistort", lambda lowpass, folder, corner, log: log.append({"rms_db": 0.1}))
    (budget.OUT / name).mkdir(parents=True, exist_ok=True)
    return budget.predistort(data, name)


def run_without_ngspice(monkeypatch, data, name, analyses=()):
    """budget.run at typical with every simulation but the noise runs replaced."""
    monkeypatch.setattr(budget, "output_common_mode", lambda *args: 0.25)
    monkeypatch.setattr(cascade, "passive_factors", lambda corner, folder: (1.0, 1.0))
    monkeypatch.setattr(cascade, "retune", lambda *args: (1.0, {"edge_mhz": 264.6}))
    monkeypatch.setattr(budget, "operating_point", lambda *args: {"idd_ma": 9.0})
    return budget.run(data, name, "typical", list(analyses))
