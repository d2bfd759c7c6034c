// ngspice realization

use nalgebra::DMatrix;

use crate::net::Net;

/// Writes a number so that ngspice reads back the same double.
pub fn spice_number(value: f64) -> String {
    format!("{:.16e}", value)
}

/// The full net as a subcircuit whose pins are the ports in order.
/// Coupling capacitors to other nets are grounded, as in the MNA of the net,
/// and those between the nets of a group stand between their nodes.
pub fn full_net(net: &Net, name: &str) -> String {
    let mut text = String::new();
    let pins: Vec<String> = net.ports.iter().map(|p| format!("n{}", p.node)).collect();
    text.push_str(&format!(".subckt {} {}\n", name, pins.join(" ")));

    // resistors
    for (index, r) in net.resistors.iter().enumerate() {
        text.push_str(&format!("R{} n{} n{} {}\n", index + 1, r.a, r.b, spice_number(r.ohms)));
    }

    // grounded and coupling capacitors
    let mut count = 0;
    for c in &net.capacitors {
        count += 1;
        text.push_str(&format!("C{} n{} 0 {}\n", count, c.node, spice_number(c.farads)));
    }
    for c in &net.couplings {
        count += 1;
        text.push_str(&format!("C{} n{} 0 {}\n", count, c.node, spice_number(c.farads)));
    }
    for c in &net.bridges {
        count += 1;
        text.push_str(&format!("C{} n{} n{} {}\n", count, c.a, c.b, spice_number(c.farads)));
    }

    // inductors
    for (index, l) in net.inductors.iter().enumerate() {
        text.push_str(&format!("L{} n{} n{} {}\n", index + 1, l.a, l.b, spice_number(l.henries)));
    }
    text.push_str(&format!(".ends {}\n", name));
    text
}

/// The reduced model (G-hat + s C-hat) z = B-hat u, i = B-hat^T z, in SI units,
/// as a subcircuit whose pins are the ports in order. Each state k is the node
/// z<k>. Capacitors of either sign stand between state nodes (-C-hat_kj) and to
/// ground (the row sum), so the current leaving z<k> through them is
/// s sum_j C-hat_kj z_j. No resistor is added for convergence, because it
/// would change the model.
pub fn reduced(g: &DMatrix<f64>, c: &DMatrix<f64>, b: &DMatrix<f64>, name: &str) -> String {
    let order = g.nrows();
    let ports = b.ncols();
    let mut text = String::new();
    let pins: Vec<String> = (0..ports).map(|p| format!("p{}", p)).collect();
    text.push_str(&format!(".subckt {} {}\n", name, pins.join(" ")));

    // conductance between states
    for k in 0..order {
        for j in 0..order {
            if g[(k, j)] != 0.0 {
                text.push_str(&format!("Gg{}_{} z{} 0 z{} 0 {}\n", k, j, k, j, spice_number(g[(k, j)])));
            }
        }
    }

    // capacitance between states and to ground
    for k in 0..order {
        let row_sum: f64 = (0..order).map(|j| c[(k, j)]).sum();
        if row_sum != 0.0 {
            text.push_str(&format!("Cg{} z{} 0 {}\n", k, k, spice_number(row_sum)));
        }
        for j in (k + 1)..order {
            let coupling = 0.5 * (c[(k, j)] + c[(j, k)]);
            if coupling != 0.0 {
                text.push_str(&format!("Cc{}_{} z{} z{} {}\n", k, j, k, j, spice_number(-coupling)));
            }
        }
    }

    // port voltages drive the states, states draw the port currents
    for k in 0..order {
        for p in 0..ports {
            let value = b[(k, p)];
            if value != 0.0 {
                text.push_str(&format!("Gi{}_{} 0 z{} p{} 0 {}\n", k, p, k, p, spice_number(value)));
                text.push_str(&format!("Go{}_{} p{} 0 z{} 0 {}\n", p, k, p, k, spice_number(value)));
            }
        }
    }
    text.push_str(&format!(".ends {}\n", name));
    text
}
