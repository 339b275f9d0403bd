# Fill cells

from .. import row


def build(sites):
    cell = row.new_cell(f"fill_{sites}", sites)
    cell.cell_class = "CORE SPACER"
    row.implants(cell)
    return row.finish(cell)
